//! SKY130 layers, the rule values the generators draw to, and the model names. Every rule carries the
//! kit's own rule name and the deck it comes from; `Kit::open` reads both decks and refuses to go on if
//! a value here differs from the kit's.

use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// GDS layer and datatype of each drawn layer.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Nsdm,
    Psdm,
    Npc,
    Capm,
    /// the 2 kOhm/sq implant of res_xhigh_po
    Urpm,
    /// resistor body marker
    PolyRes,
    /// marks an n-well as a pnp base
    PnpId,
    /// the low-threshold implant of the lvt devices
    Lvtn,
}

pub const LAYERS: [Layer; 24] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via1,
    Layer::Met2,
    Layer::Via2,
    Layer::Met3,
    Layer::Via3,
    Layer::Met4,
    Layer::Via4,
    Layer::Met5,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Npc,
    Layer::Capm,
    Layer::Urpm,
    Layer::PolyRes,
    Layer::PnpId,
    Layer::Lvtn,
];

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Capm => (89, 44),
            Layer::Urpm => (79, 20),
            Layer::PolyRes => (66, 13),
            Layer::PnpId => (82, 44),
            Layer::Lvtn => (125, 44),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        LAYERS.iter().copied().find(|l| l.gds() == (layer, datatype))
    }

    /// The label datatype, for the layers that carry pins.
    pub fn label_datatype(self) -> Option<i16> {
        self.lef_name().map(|_| 5)
    }

    /// The routing layers, by their names in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            Layer::Met5 => Some("met5"),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        self.lef_name().is_some()
    }

    /// The cut layers, by their names in the kit's technology LEF.
    pub fn lef_cut_name(self) -> Option<&'static str> {
        match self {
            Layer::Mcon => Some("mcon"),
            Layer::Via1 => Some("via"),
            Layer::Via2 => Some("via2"),
            Layer::Via3 => Some("via3"),
            Layer::Via4 => Some("via4"),
            _ => None,
        }
    }

    /// Least space from any shape of a routing layer to one 3 um wide or wider, which is the most that
    /// the layer ever asks.
    pub fn wide_space(self) -> Option<i64> {
        let rule = match self {
            Layer::Li => LI_SPACE,
            Layer::Met1 => MET1_WIDE_SPACE,
            Layer::Met2 => MET2_WIDE_SPACE,
            Layer::Met3 => MET3_WIDE_SPACE,
            Layer::Met4 => MET4_WIDE_SPACE,
            Layer::Met5 => MET5_SPACE,
            _ => return None,
        };
        Some(rule.value)
    }

    /// Least area of a routing layer's shape, nm².
    pub fn min_area(self) -> Option<i64> {
        let rule = match self {
            Layer::Li => LI_AREA,
            Layer::Met1 => MET1_AREA,
            Layer::Met2 => MET2_AREA,
            Layer::Met3 => MET3_AREA,
            Layer::Met4 => MET4_AREA,
            Layer::Met5 => MET5_AREA,
            _ => return None,
        };
        Some(rule.value)
    }
}

/// The routing tracks of a metal as the kit's standard-cell technology LEF gives them. They count from
/// the die's origin, so a macro whose origin is placed on a multiple of the pitch has them at the same
/// places in its own frame.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Track {
    pub layer: Layer,
    pub horizontal: bool,
    pub offset: i64,
    pub pitch: i64,
}

pub const TRACKS: [Track; 5] = [
    Track { layer: Layer::Met1, horizontal: true, offset: 170, pitch: 340 },
    Track { layer: Layer::Met2, horizontal: false, offset: 230, pitch: 460 },
    Track { layer: Layer::Met3, horizontal: true, offset: 340, pitch: 680 },
    Track { layer: Layer::Met4, horizontal: false, offset: 460, pitch: 920 },
    Track { layer: Layer::Met5, horizontal: true, offset: 1700, pitch: 3400 },
];

impl Track {
    pub fn of(layer: Layer) -> Track {
        *TRACKS.iter().find(|t| t.layer == layer).expect("tracks are given for met1 to met5")
    }

    /// The first track at or past `at`, with the tracks counted from `origin`.
    pub fn at_or_past(&self, origin: i64, at: i64) -> i64 {
        let steps = (at - origin - self.offset + self.pitch - 1).div_euclid(self.pitch);
        origin + self.offset + steps * self.pitch
    }

    /// The track nearest `at`, the lower one at a tie.
    pub fn nearest(&self, origin: i64, at: i64) -> i64 {
        let above = self.at_or_past(origin, at);
        if above - at < self.pitch - (above - at) || above == at { above } else { above - self.pitch }
    }

    pub fn holds(&self, origin: i64, at: i64) -> bool {
        (at - origin - self.offset).rem_euclid(self.pitch) == 0
    }
}

/// Which of the kit's decks states a rule.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Deck {
    /// `libs.tech/klayout/drc/sky130A_mr.drc`, values in um or um².
    Klayout,
    /// The drc section of `libs.tech/magic/sky130A.tech`, values in nm or nm².
    Magic,
    /// `libs.tech/klayout/drc/sky130A.lydrc`, values in um or um². The sign-off deck leaves out the lvtn
    /// enclosure of a gate, the lvtn area and the npc enclosure of a poly contact, and this deck of the
    /// kit states them.
    KlayoutFull,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    /// nm, or nm² for an area
    pub value: i64,
    pub deck: Deck,
}

const fn klayout(name: &'static str, value: i64) -> Rule {
    Rule { name, value, deck: Deck::Klayout }
}

const fn magic(name: &'static str, value: i64) -> Rule {
    Rule { name, value, deck: Deck::Magic }
}

const fn klayout_full(name: &'static str, value: i64) -> Rule {
    Rule { name, value, deck: Deck::KlayoutFull }
}

// diffusion and tap
pub const DIFF_WIDTH: Rule = klayout("difftap.1", 150);
pub const DIFF_SPACE: Rule = klayout("difftap.3", 270);
pub const IMPLANT_ENCLOSE_N: Rule = magic("nsd.5a", 125);
pub const IMPLANT_ENCLOSE_P: Rule = magic("psd.5a", 125);
pub const NSDM_WIDTH: Rule = klayout("nsdm.2", 380);
pub const PSDM_WIDTH: Rule = klayout("psdm.2", 380);
pub const TAP_AREA: Rule = magic("psd.10b", 70110);

// n-well
pub const NWELL_WIDTH: Rule = klayout("nwell.1", 840);
pub const NWELL_SPACE: Rule = klayout("nwell.2a", 1270);
pub const NWELL_ENCLOSE_PDIFF: Rule = magic("diff/tap.8", 180);
pub const NWELL_ENCLOSE_NTAP: Rule = magic("diff/tap.10", 180);
pub const NDIFF_NWELL_SPACE: Rule = magic("diff/tap.9", 340);
pub const PTAP_NWELL_SPACE: Rule = magic("diff/tap.11", 130);

// poly
pub const POLY_WIDTH: Rule = klayout("poly.1a", 150);
pub const POLY_SPACE: Rule = klayout("poly.2", 210);
pub const POLY_DIFF_SPACE: Rule = magic("poly.4", 75);
pub const DIFF_PAST_GATE: Rule = magic("poly.7", 250);
pub const POLY_ENDCAP: Rule = magic("poly.8", 130);
pub const NPC_WIDTH: Rule = klayout("npc.1", 270);
pub const NPC_ENCLOSE_POLY_LICON: Rule = klayout_full("licon.15", 100);

// local interconnect contact
pub const LICON: Rule = klayout("licon.3", 170);
pub const LICON_SPACE: Rule = klayout("licon.2", 170);
pub const LICON_DIFF_NPC_SPACE: Rule = klayout("licon.4", 90);
pub const DIFF_ENCLOSE_LICON: Rule = magic("licon.5a", 40);
pub const DIFF_ENCLOSE_LICON_ONE_WAY: Rule = magic("licon.5c", 60);
pub const TAP_ENCLOSE_LICON_ONE_WAY: Rule = magic("licon.7", 120);
pub const POLY_ENCLOSE_LICON: Rule = magic("licon.8", 50);
pub const POLY_ENCLOSE_LICON_ONE_WAY: Rule = magic("licon.8a", 80);
pub const LICON_GATE_SPACE: Rule = magic("licon.11", 55);
pub const POLY_LICON_DIFF_SPACE: Rule = magic("licon.14", 190);
pub const POLY_LICON_PDIFF_SPACE: Rule = magic("licon.9 + psdm.5a", 235);

// li1
pub const LI_WIDTH: Rule = klayout("li.1", 170);
pub const LI_SPACE: Rule = klayout("li.3", 170);
pub const LI_ENCLOSE_LICON: Rule = klayout("li.5", 80);
pub const LI_AREA: Rule = klayout("li.6", 56100);

// mcon and met1
pub const MCON: Rule = klayout("ct.1_a", 170);
pub const MCON_SPACE: Rule = klayout("ct.2", 190);
pub const MET1_ENCLOSE_MCON: Rule = klayout("791_m1.4", 30);
pub const MET1_ENCLOSE_MCON_ONE_WAY: Rule = klayout("m1.5", 60);
pub const MET1_WIDTH: Rule = klayout("m1.1", 140);
pub const MET1_SPACE: Rule = klayout("m1.2", 140);
pub const MET1_AREA: Rule = klayout("m1.6", 83000);
pub const MET1_WIDE_SPACE: Rule = klayout("m1.3ab", 280);

// via1 and met2
pub const VIA1: Rule = klayout("via.1a_a", 150);
pub const VIA1_SPACE: Rule = klayout("via.2", 170);
pub const MET1_ENCLOSE_VIA1: Rule = klayout("via.4a", 55);
pub const MET1_ENCLOSE_VIA1_ONE_WAY: Rule = klayout("via.5a", 85);
pub const MET2_ENCLOSE_VIA1: Rule = klayout("m2.4", 55);
pub const MET2_ENCLOSE_VIA1_ONE_WAY: Rule = klayout("m2.5", 85);
pub const MET2_WIDTH: Rule = klayout("m2.1", 140);
pub const MET2_SPACE: Rule = klayout("m2.2", 140);
pub const MET2_AREA: Rule = klayout("m2.6", 67600);
pub const MET2_WIDE_SPACE: Rule = klayout("m2.3ab", 280);

// via2
pub const VIA2: Rule = klayout("via2.1a_a", 200);
pub const VIA2_SPACE: Rule = klayout("via2.2", 200);
pub const MET2_ENCLOSE_VIA2: Rule = klayout("via2.4", 40);
pub const MET2_ENCLOSE_VIA2_ONE_WAY: Rule = klayout("via2.5", 85);
pub const MET3_ENCLOSE_VIA2: Rule = klayout("m3.4", 65);

// met3, the MiM capacitor and via3
pub const MET3_WIDTH: Rule = klayout("m3.1", 300);
pub const MET3_SPACE: Rule = klayout("m3.2", 300);
pub const MET3_WIDE_SPACE: Rule = klayout("m3.3cd", 400);
pub const MET3_AREA: Rule = klayout("m3.6", 240000);
pub const CAPM_WIDTH: Rule = klayout("capm.1", 1000);
pub const CAPM_SPACE: Rule = klayout("capm.2a", 840);
pub const CAPM_BOTTOM_PLATE_SPACE: Rule = klayout("capm.2b", 1200);
pub const MET3_ENCLOSE_CAPM: Rule = klayout("capm.3", 140);
pub const CAPM_ENCLOSE_VIA3: Rule = klayout("capm.4", 140);
pub const CAPM_VIA3_SPACE: Rule = klayout("capm.5", 140);
/// Magic asks 1.34 um where the KLayout deck asks 0.5 um.
pub const CAPM_MET3_SPACE: Rule = magic("capm.11", 1340);
pub const VIA3: Rule = klayout("via3.1_a", 200);
pub const VIA3_SPACE: Rule = klayout("via3.2", 200);
pub const MET3_ENCLOSE_VIA3: Rule = klayout("via3.4", 60);
pub const MET3_ENCLOSE_VIA3_ONE_WAY: Rule = klayout("via3.5", 90);

// met4, via4 and met5
pub const MET4_WIDTH: Rule = klayout("m4.1", 300);
pub const MET4_SPACE: Rule = klayout("m4.2", 300);
pub const MET4_WIDE_SPACE: Rule = klayout("m4.5ab", 400);
pub const MET4_ENCLOSE_VIA3: Rule = klayout("m4.3", 65);
pub const MET4_AREA: Rule = klayout("m4.4a", 240000);
pub const VIA4: Rule = klayout("via4.1_a", 800);
pub const VIA4_SPACE: Rule = klayout("via4.2", 800);
pub const MET4_ENCLOSE_VIA4: Rule = klayout("via4.4", 190);
pub const MET5_WIDTH: Rule = klayout("m5.1", 1600);
pub const MET5_SPACE: Rule = klayout("m5.2", 1600);
pub const MET5_ENCLOSE_VIA4: Rule = klayout("m5.3", 310);
pub const MET5_AREA: Rule = klayout("m5.4", 4_000_000);

// precision poly resistor
pub const XRES_WIDTH: Rule = magic("P+ poly.1a", 350);
pub const XRES_SPACE: Rule = magic("poly.2", 210);
pub const XRES_POLY_DIFF_SPACE: Rule = magic("poly.9", 480);
pub const XRES_CONTACT_WIDTH: Rule = magic("licon.1b + 2 * li.5", 350);
pub const XRES_CONTACT_AREA: Rule = magic("licon.1c", 700_000);
pub const XRES_HEAD: Rule = magic("licon.1c + li.5", 2160);
pub const XRES_NDIFF_SPACE: Rule = magic("rpm.3 + rpm.6 + nsd.5a", 525);
pub const URPM_WIDTH: Rule = klayout("urpm.1a", 1270);
pub const URPM_SPACE: Rule = klayout("urpm.2", 840);

// low-threshold implant
pub const LVTN_WIDTH: Rule = klayout("lvtn.1a", 380);
pub const LVTN_SPACE: Rule = klayout("lvtn.2", 380);
pub const LVTN_ENCLOSE_GATE: Rule = klayout_full("lvtn.4b", 180);
pub const LVTN_AREA: Rule = klayout_full("lvtn.13", 265_000);
pub const LVT_PFET_LENGTH: Rule = magic("poly.1b", 350);

pub const RULES: &[Rule] = &[
    DIFF_WIDTH,
    DIFF_SPACE,
    IMPLANT_ENCLOSE_N,
    IMPLANT_ENCLOSE_P,
    NSDM_WIDTH,
    PSDM_WIDTH,
    TAP_AREA,
    NWELL_WIDTH,
    NWELL_SPACE,
    NWELL_ENCLOSE_PDIFF,
    NWELL_ENCLOSE_NTAP,
    NDIFF_NWELL_SPACE,
    PTAP_NWELL_SPACE,
    POLY_WIDTH,
    POLY_SPACE,
    POLY_DIFF_SPACE,
    DIFF_PAST_GATE,
    POLY_ENDCAP,
    NPC_WIDTH,
    NPC_ENCLOSE_POLY_LICON,
    LICON,
    LICON_SPACE,
    LICON_DIFF_NPC_SPACE,
    DIFF_ENCLOSE_LICON,
    DIFF_ENCLOSE_LICON_ONE_WAY,
    TAP_ENCLOSE_LICON_ONE_WAY,
    POLY_ENCLOSE_LICON,
    POLY_ENCLOSE_LICON_ONE_WAY,
    LICON_GATE_SPACE,
    POLY_LICON_DIFF_SPACE,
    POLY_LICON_PDIFF_SPACE,
    LI_WIDTH,
    LI_SPACE,
    LI_ENCLOSE_LICON,
    LI_AREA,
    MCON,
    MCON_SPACE,
    MET1_ENCLOSE_MCON,
    MET1_ENCLOSE_MCON_ONE_WAY,
    MET1_WIDTH,
    MET1_SPACE,
    MET1_AREA,
    MET1_WIDE_SPACE,
    VIA1,
    VIA1_SPACE,
    MET1_ENCLOSE_VIA1,
    MET1_ENCLOSE_VIA1_ONE_WAY,
    MET2_ENCLOSE_VIA1,
    MET2_ENCLOSE_VIA1_ONE_WAY,
    MET2_WIDTH,
    MET2_SPACE,
    MET2_AREA,
    MET2_WIDE_SPACE,
    VIA2,
    VIA2_SPACE,
    MET2_ENCLOSE_VIA2,
    MET2_ENCLOSE_VIA2_ONE_WAY,
    MET3_ENCLOSE_VIA2,
    MET3_WIDTH,
    MET3_SPACE,
    MET3_WIDE_SPACE,
    MET3_AREA,
    CAPM_WIDTH,
    CAPM_SPACE,
    CAPM_BOTTOM_PLATE_SPACE,
    MET3_ENCLOSE_CAPM,
    CAPM_ENCLOSE_VIA3,
    CAPM_VIA3_SPACE,
    CAPM_MET3_SPACE,
    VIA3,
    VIA3_SPACE,
    MET3_ENCLOSE_VIA3,
    MET3_ENCLOSE_VIA3_ONE_WAY,
    MET4_WIDTH,
    MET4_SPACE,
    MET4_WIDE_SPACE,
    MET4_ENCLOSE_VIA3,
    MET4_AREA,
    VIA4,
    VIA4_SPACE,
    MET4_ENCLOSE_VIA4,
    MET5_WIDTH,
    MET5_SPACE,
    MET5_ENCLOSE_VIA4,
    MET5_AREA,
    XRES_WIDTH,
    XRES_SPACE,
    XRES_POLY_DIFF_SPACE,
    XRES_CONTACT_WIDTH,
    XRES_CONTACT_AREA,
    XRES_HEAD,
    XRES_NDIFF_SPACE,
    URPM_WIDTH,
    URPM_SPACE,
    LVTN_WIDTH,
    LVTN_SPACE,
    LVTN_ENCLOSE_GATE,
    LVTN_AREA,
    LVT_PFET_LENGTH,
];

pub const NFET_01V8: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET_01V8: &str = "sky130_fd_pr__pfet_01v8";
pub const NFET_01V8_LVT: &str = "sky130_fd_pr__nfet_01v8_lvt";
pub const PFET_01V8_LVT: &str = "sky130_fd_pr__pfet_01v8_lvt";
pub const CAP_MIM_M3_1: &str = "sky130_fd_pr__cap_mim_m3_1";

/// The widths of res_xhigh_po in nm, each a model of its own.
pub const RES_XHIGH_PO: [(i64, &str); 5] = [
    (350, "sky130_fd_pr__res_xhigh_po_0p35"),
    (690, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1410, "sky130_fd_pr__res_xhigh_po_1p41"),
    (2850, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5730, "sky130_fd_pr__res_xhigh_po_5p73"),
];

/// The sizes of pnp_05v5: the size in the model's name, the emitter side in nm, and the model.
pub const PNP_05V5: [(&str, i64, &str); 2] = [
    ("W0p68L0p68", 680, "sky130_fd_pr__pnp_05v5_W0p68L0p68"),
    ("W3p40L3p40", 3400, "sky130_fd_pr__pnp_05v5_W3p40L3p40"),
];

/// The kits furl can draw for; each is a folder under `$PDK_ROOT`.
pub const KITS: &[&str] = &["sky130A"];

/// A model bin, in nm: a size is modelled where lmin <= l < lmax and wmin <= w < wmax.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bin {
    pub lmin: i64,
    pub lmax: i64,
    pub wmin: i64,
    pub wmax: i64,
}

impl Bin {
    pub fn holds(&self, w: i64, l: i64) -> bool {
        self.lmin <= l && l < self.lmax && self.wmin <= w && w < self.wmax
    }
}

/// The typical MiM model: `ca · (w + dw)(l + dw)`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimModel {
    /// F/um²
    pub area_cap: f64,
    /// um
    pub dw: f64,
}

impl MimModel {
    /// Capacitance of one unit of w × l um, in F.
    pub fn capacitance(&self, w: f64, l: f64) -> f64 {
        self.area_cap * (w + self.dw) * (l + self.dw)
    }
}

/// An opened kit: its folder, with rule values checked against its decks.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    /// Opens `name` under `$PDK_ROOT`.
    pub fn open(name: &str) -> Result<Kit> {
        if !KITS.contains(&name) {
            return Err(Error::new("kit", format!("unknown kit '{name}' (furl draws for {})", KITS.join(", "))));
        }
        let pdk_root = std::env::var("PDK_ROOT")
            .map_err(|_| Error::new("kit", "PDK_ROOT is not set, so the kit's decks and models can't be read"))?;
        Kit::open_at(name, Path::new(&pdk_root))
    }

    pub fn open_at(name: &str, pdk_root: &Path) -> Result<Kit> {
        if !KITS.contains(&name) {
            return Err(Error::new("kit", format!("unknown kit '{name}' (furl draws for {})", KITS.join(", "))));
        }
        let kit = Kit { name: name.to_string(), root: pdk_root.join(name) };
        let klayout_text = read(&kit.klayout_deck())?;
        let magic_text = read(&kit.magic_tech())?;
        let full_text = read(&kit.klayout_full_deck())?;
        check_rules(RULES, &klayout_text, &magic_text, &full_text)?;
        check_tracks(&TRACKS, &read(&kit.tech_lef())?)?;
        Ok(kit)
    }

    /// The standard-cell library's technology LEF, whose tracks a digital flow routes on.
    pub fn tech_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    }

    pub fn klayout_deck(&self) -> PathBuf {
        self.root.join(format!("libs.tech/klayout/drc/{}_mr.drc", self.name))
    }

    pub fn klayout_full_deck(&self) -> PathBuf {
        self.root.join(format!("libs.tech/klayout/drc/{}.lydrc", self.name))
    }

    pub fn magic_tech(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.tech", self.name))
    }

    /// The models that the simulations load (the combined library's continuous models).
    pub fn model_file(&self) -> PathBuf {
        self.root.join("libs.tech/combined/continuous/models_fet.spice")
    }

    /// The model bins of a MOS subcircuit, from the models that ngspice simulates.
    pub fn bins(&self, model: &str) -> Result<Vec<Bin>> {
        let path = self.model_file();
        let text = read(&path)?;
        let bins = parse_bins(&text, model);
        if bins.is_empty() {
            return Err(Error::new("kit", format!("no model bins of {model} found in {}", path.display())));
        }
        Ok(bins)
    }
}

impl Kit {
    /// The nominal MiM parameters that the kit's `tt` library loads.
    pub fn mim_model(&self) -> Result<MimModel> {
        let path = self.root.join("libs.tech/combined/continuous/parameters_cap_nom.spice");
        let text = read(&path)?;
        let value = |name: &str| {
            param_value(&text, name)
                .ok_or_else(|| Error::new("kit", format!("no readable {name} in {}", path.display())))
        };
        Ok(MimModel { area_cap: value("sw_cap_mim_ca")?, dw: value("sw_cap_mim_dw")? * 1e6 })
    }

    /// Area capacitance between two metals in aF/um², from the nominal extraction style of Magic's
    /// technology file (the first of its three corners), for instance `allm5 metal5 allm4 metal4`.
    pub fn overlap_cap(&self, layers: &str) -> Result<f64> {
        let text = read(&self.magic_tech())?;
        magic_overlap(&text, layers)
            .ok_or_else(|| Error::new("kit", format!("no defaultoverlap {layers} in {}", self.magic_tech().display())))
    }
}

/// The size parameters that a model's subcircuit takes. The width of a res_xhigh_po and the size of a
/// pnp_05v5 are in the model's name, as Magic extracts them.
pub fn size_parameters(model: &str) -> &'static [&'static str] {
    if PNP_05V5.iter().any(|(_, _, name)| *name == model) {
        &[]
    } else if RES_XHIGH_PO.iter().any(|(_, name)| *name == model) {
        &["l"]
    } else {
        &["w", "l"]
    }
}

/// The typical res_xhigh_po at small signal and 27 C: a body over the kit's effective length and width,
/// and a head at each end. The body's voltage and substrate terms are left out; at 0.1 V over a
/// 10 um segment they move it by under 0.1 %.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct XhighModel {
    /// ohm a square
    pub sheet: f64,
    /// um, the poly's critical-dimension shift
    pub polycd: f64,
    /// the head's corner factor
    pub head_scale: f64,
}

/// The terms of the kit's res_xhigh_po that `XhighModel` computes, with spaces removed.
const XHIGH_TERMS: [&str; 8] = [
    "leff={l-0.0592}",
    "weff={w-0.056+2*sw_polycd}",
    "rhead0={188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
    "rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
    "rhead={rhead0*sw_poly_head_res*(1+",
    "rend1r0t1resheadr={rhead}",
    "rend2t2r1resheadr={rhead}",
    "rbodyt1t2resbodyr={rbody*(",
];

impl XhighModel {
    /// Resistance in ohm of one segment of w x l nm.
    pub fn resistance(&self, w: i64, l: i64) -> f64 {
        let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
        let width = w - 0.056 + 2.0 * self.polycd - 0.0672 * (0.69 - w).max(0.0);
        self.sheet * (l - 0.0592) / width + 2.0 * self.head_scale * 188.2 / (width + 1.41)
    }
}

impl Kit {
    pub fn magic_tcl(&self) -> PathBuf {
        self.root.join(format!("libs.tech/magic/{}.tcl", self.name))
    }

    /// The typical res_xhigh_po, refused if the kit's model no longer has the terms furl computes.
    pub fn xhigh_model(&self) -> Result<XhighModel> {
        let continuous = self.root.join("libs.tech/combined/continuous");
        let models = continuous.join("models_resistors.spice");
        let text = read(&models)?;
        let start = text
            .find(".subckt  sky130_fd_pr__res_xhigh_po ")
            .or_else(|| text.find(".subckt sky130_fd_pr__res_xhigh_po "))
            .ok_or_else(|| Error::new("kit", format!("no sky130_fd_pr__res_xhigh_po in {}", models.display())))?;
        if let Some(term) = missing_xhigh_term(&text[start..]) {
            return Err(Error::new("kit", format!("sky130_fd_pr__res_xhigh_po in {} has no term {term}", models.display())));
        }
        let value = |file: &str, name: &str| -> Result<f64> {
            let path = continuous.join(file);
            param_value(&read(&path)?, name).ok_or_else(|| Error::new("kit", format!("no readable {name} in {}", path.display())))
        };
        Ok(XhighModel {
            sheet: value("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")?,
            polycd: value("parameters_fet_tt.spice", "sw_polycd")?,
            head_scale: value("parameters_res_nom.spice", "sw_poly_head_res")?,
        })
    }

    /// The shortest body of `model` that the kit's own device generator allows (`lmin`), in nm.
    pub fn least_length(&self, model: &str) -> Result<i64> {
        let path = self.magic_tcl();
        generator_default(&read(&path)?, model, "lmin")
            .map(|um| (um * 1000.0).round() as i64)
            .ok_or_else(|| Error::new("kit", format!("no readable lmin of {model} in {}", path.display())))
    }

    /// The bounds of `key` (w, a1) inside which Magic's extraction names a device `model`.
    pub fn extraction_window(&self, model: &str, key: &str) -> Result<(f64, f64)> {
        let path = self.magic_tech();
        extraction_window(&read(&path)?, model, key)
            .ok_or_else(|| Error::new("kit", format!("no {key} window of {model} in the extract section of {}", path.display())))
    }
}

/// The first term of `XHIGH_TERMS` that the subcircuit starting `text` lacks.
fn missing_xhigh_term(text: &str) -> Option<&'static str> {
    let body: String = text[..text.find(".ends").unwrap_or(text.len())].split_whitespace().collect();
    XHIGH_TERMS.iter().copied().find(|t| !body.contains(t))
}

/// A value of the dictionary that `proc sky130::MODEL_defaults` returns.
fn generator_default(text: &str, model: &str, key: &str) -> Option<f64> {
    let head = format!("proc sky130::{model}_defaults ");
    let rest = &text[text.find(&head)? + head.len()..];
    let body = &rest[..rest.find("\n}").unwrap_or(rest.len())];
    let words: Vec<&str> = body.split_whitespace().collect();
    let at = words.iter().position(|w| *w == key)?;
    words.get(at + 1)?.parse().ok().filter(|v: &f64| v.is_finite() && *v > 0.0)
}

/// `KEY>LO KEY<HI` of the first device statement of `model` in the extract section.
fn extraction_window(text: &str, model: &str, key: &str) -> Option<(f64, f64)> {
    let extract = &text[text.find("\nextract")?..];
    let joined = extract.replace("\\\n", " ");
    let statement = joined.lines().find(|l| {
        let words: Vec<&str> = l.split_whitespace().collect();
        words.first() == Some(&"device") && words.get(2) == Some(&model)
    })?;
    let bound = |op: &str| -> Option<f64> {
        statement.split_whitespace().find_map(|w| w.strip_prefix(&format!("{key}{op}"))).and_then(|v| v.parse().ok())
    };
    Some((bound(">")?, bound("<")?))
}

/// The leading number of `.param NAME = {2e-15+corner_factor*0.0} ...`.
fn param_value(text: &str, name: &str) -> Option<f64> {
    let line = text.lines().find(|l| l.split_whitespace().nth(1) == Some(name))?;
    let rest = line.split_once('=')?.1.trim().trim_start_matches('{');
    let end = rest.char_indices().skip(1).find(|&(i, c)| (c == '+' || c == '-') && !rest[..i].ends_with(['e', 'E']));
    let number = &rest[..end.map_or(rest.len(), |(i, _)| i)];
    number.trim_end_matches('}').trim().parse().ok().filter(|v: &f64| v.is_finite())
}

fn magic_overlap(text: &str, layers: &str) -> Option<f64> {
    let extract = &text[text.find("\nextract")?..];
    let key: Vec<&str> = layers.split_whitespace().collect();
    extract.lines().find_map(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == key.len() + 2 && words[0] == "defaultoverlap" && words[1..=key.len()] == key[..] {
            words[key.len() + 1].parse().ok()
        } else {
            None
        }
    })
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error::new("kit", format!("can't read {}: {e}", path.display())))
}

/// Checks every rule against the value its deck states under the same name.
pub fn check_rules(rules: &[Rule], klayout_text: &str, magic_text: &str, full_text: &str) -> Result<()> {
    let magic_statements = magic_drc_statements(magic_text);
    for rule in rules {
        let found = match rule.deck {
            Deck::Klayout => klayout_values(klayout_text, rule.name),
            Deck::Magic => magic_values(&magic_statements, rule.name),
            Deck::KlayoutFull => klayout_values(full_text, rule.name),
        };
        if found.is_empty() {
            return Err(Error::new("kit", format!("rule {} is not in the kit's {:?} deck", rule.name, rule.deck)));
        }
        if !found.contains(&rule.value) {
            return Err(Error::new(
                "kit",
                format!("rule {} is {:?} in the kit's {:?} deck, furl draws to {}", rule.name, found, rule.deck, rule.value),
            ));
        }
    }
    Ok(())
}

/// Checks each track's direction, pitch and offset against its layer's statement in a technology LEF.
pub fn check_tracks(tracks: &[Track], tech_lef: &str) -> Result<()> {
    for track in tracks {
        let name = track.layer.lef_name().expect("tracks are on routing layers");
        let mut statements = BTreeMap::new();
        let mut inside = false;
        for line in tech_lef.lines() {
            let words: Vec<&str> = line.split('#').next().unwrap_or_default().split_whitespace().collect();
            match words.as_slice() {
                ["LAYER", layer] => inside = *layer == name,
                ["END", layer] if *layer == name => inside = false,
                [key @ ("DIRECTION" | "PITCH" | "OFFSET"), value, ";"] if inside => {
                    statements.insert(*key, value.to_string());
                }
                _ => {}
            }
        }
        let nm = |key: &str| statements.get(key).and_then(|v| v.parse::<f64>().ok()).map(|v| (v * 1e3).round() as i64);
        let direction = statements.get("DIRECTION").map(String::as_str);
        let wanted = if track.horizontal { "HORIZONTAL" } else { "VERTICAL" };
        if direction != Some(wanted) || nm("PITCH") != Some(track.pitch) || nm("OFFSET") != Some(track.offset) {
            return Err(Error::new(
                "kit",
                format!(
                    "{name} tracks are {:?} pitch {:?} offset {:?} in the kit's technology LEF, furl draws to {wanted} pitch {} offset {}",
                    direction, statements.get("PITCH"), statements.get("OFFSET"), track.pitch, track.offset
                ),
            ));
        }
    }
    Ok(())
}

/// Values of `output("NAME", "... : 0.17um")` lines, in nm (nm² for um²).
fn klayout_values(text: &str, name: &str) -> Vec<i64> {
    let key = format!("output(\"{name}\", \"");
    let mut values = Vec::new();
    for line in text.lines().filter(|l| !l.trim_start().starts_with('#')) {
        let Some(start) = line.find(&key) else { continue };
        let rest = &line[start + key.len()..];
        let Some(end) = rest.find('"') else { continue };
        let message = &rest[..end];
        let Some(value_text) = message.rsplit(':').next() else { continue };
        let value_text = value_text.trim();
        let (number, scale) = if let Some(n) = value_text.strip_suffix("um²") {
            (n, 1e6)
        } else if let Some(n) = value_text.strip_suffix("um") {
            (n, 1e3)
        } else {
            continue;
        };
        if let Ok(v) = number.trim().parse::<f64>() {
            values.push((v * scale).round() as i64);
        }
    }
    values
}

/// The drc section of a Magic technology file, one statement a line with continuations joined.
fn magic_drc_statements(text: &str) -> Vec<String> {
    let mut statements = Vec::new();
    let mut in_drc = false;
    let mut current = String::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if !in_drc {
            in_drc = trimmed == "drc";
            continue;
        }
        if trimmed == "end" {
            break;
        }
        if let Some(head) = trimmed.strip_suffix('\\') {
            current.push_str(head);
            current.push(' ');
            continue;
        }
        current.push_str(trimmed);
        statements.push(std::mem::take(&mut current));
    }
    statements
}

/// Numbers of the Magic statements whose message ends in "(NAME)". An area statement holds two
/// (area and width), so every number before the message counts.
fn magic_values(statements: &[String], name: &str) -> Vec<i64> {
    let tag = format!("({name})\"");
    let mut values = Vec::new();
    for statement in statements.iter().filter(|s| s.contains(&tag)) {
        let head = &statement[..statement.find('"').unwrap_or(statement.len())];
        values.extend(head.split_whitespace().filter_map(|t| t.parse::<i64>().ok()));
    }
    values
}

/// Bins of the `.model` cards inside `.subckt MODEL`, their `+` lines joined, in nm.
pub fn parse_bins(text: &str, model: &str) -> Vec<Bin> {
    let mut statements: Vec<String> = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().copied() {
            Some(".subckt") => inside = words.get(1) == Some(&model),
            Some(".ends") => inside = false,
            Some("+") | Some(_) if !inside => {}
            Some(w) if w.starts_with('+') => {
                if let Some(last) = statements.last_mut() {
                    last.push(' ');
                    last.push_str(line.trim_start().trim_start_matches('+'));
                }
            }
            Some(".model") => statements.push(line.to_string()),
            _ => {}
        }
    }
    let mut bins = Vec::new();
    for statement in &statements {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let get = |key: &str| -> Option<i64> {
            let at = words.iter().position(|w| w.eq_ignore_ascii_case(key))?;
            if words.get(at + 1) != Some(&"=") {
                return None;
            }
            let metres: f64 = words.get(at + 2)?.parse().ok()?;
            Some((metres * 1e9).round() as i64)
        };
        if let (Some(lmin), Some(lmax), Some(wmin), Some(wmax)) = (get("lmin"), get("lmax"), get("wmin"), get("wmax")) {
            bins.push(Bin { lmin, lmax, wmin, wmax });
        }
    }
    bins
}

#[cfg(test)]
mod tests {
    use super::*;

    const KLAYOUT: &str = r#"
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
li.output("li.6", "li.6 : min. li area : 0.0561um²")
"#;
    const FULL: &str = r#"
lvtn.enclosing(gate.not(uhvi), 0.18, euclidian).output("lvtn.4b", "lvtn.4b : min. lvtn enclosing to gate : 0.18um")
lvtn.with_area(0..0.265).output("lvtn.13", "lvtn.13 : min. lvtn area : 0.265um²")
"#;
    const MAGIC: &str = "drc\n overhang *poly allfetsstd,allfetsspecial 130 \"poly overhang of transistor < %d (poly.8)\"\n spacing a b 190 touching_illegal \\\n\t\"poly contact spacing to diffusion < %d (licon.14)\"\nend\n";

    #[test]
    fn reads_both_decks() {
        assert_eq!(klayout_values(KLAYOUT, "poly.1a"), vec![150]);
        assert_eq!(klayout_values(KLAYOUT, "li.6"), vec![56100]);
        let statements = magic_drc_statements(MAGIC);
        assert_eq!(magic_values(&statements, "poly.8"), vec![130]);
        assert_eq!(magic_values(&statements, "licon.14"), vec![190]);
    }

    #[test]
    fn a_changed_rule_is_refused() {
        let rules = [klayout("poly.1a", 150), magic("poly.8", 130)];
        assert!(check_rules(&rules, KLAYOUT, MAGIC, FULL).is_ok());
        let wrong = [klayout("poly.1a", 155)];
        assert!(check_rules(&wrong, KLAYOUT, MAGIC, FULL).is_err());
        let missing = [magic("poly.99", 1)];
        assert!(check_rules(&missing, KLAYOUT, MAGIC, FULL).is_err());
        assert!(check_rules(&[klayout_full("lvtn.4b", 180), klayout_full("lvtn.13", 265_000)], KLAYOUT, MAGIC, FULL).is_ok());
        assert!(check_rules(&[klayout_full("lvtn.4b", 185)], KLAYOUT, MAGIC, FULL).is_err());
        // each deck is read for its own rules only
        assert!(check_rules(&[klayout("lvtn.4b", 180)], KLAYOUT, MAGIC, FULL).is_err());
        assert!(check_rules(&[klayout_full("poly.1a", 150)], KLAYOUT, MAGIC, FULL).is_err());
    }

    const TECH_LEF: &str = "LAYER met3\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n\n  PITCH 0.68 ;\n  OFFSET 0.34 ;\n  # SPACING 0.3 ;\nEND met3\n\nLAYER met4\n  DIRECTION VERTICAL ;\n  PITCH 0.92 ;\n  OFFSET 0.46 ;\nEND met4\n";

    #[test]
    fn tracks_read_from_the_technology_lef() {
        let met3 = Track { layer: Layer::Met3, horizontal: true, offset: 340, pitch: 680 };
        let met4 = Track { layer: Layer::Met4, horizontal: false, offset: 460, pitch: 920 };
        assert!(check_tracks(&[met3, met4], TECH_LEF).is_ok());
        assert!(check_tracks(&[Track { pitch: 685, ..met3 }], TECH_LEF).is_err());
        assert!(check_tracks(&[Track { horizontal: false, ..met3 }], TECH_LEF).is_err());
        assert!(check_tracks(&[Track { layer: Layer::Met5, ..met3 }], TECH_LEF).is_err());
        assert!(check_tracks(&[met3], "LAYER met3\n  DIRECTION HORIZONTAL ;\n  PITCH zero ;\n  OFFSET 0.34 ;\nEND met3\n").is_err());
    }

    #[test]
    fn track_positions() {
        let met3 = Track::of(Layer::Met3);
        assert_eq!(met3.at_or_past(0, 340), 340);
        assert_eq!(met3.at_or_past(0, 345), 1020);
        assert_eq!(met3.at_or_past(0, -1000), -340);
        assert_eq!(met3.at_or_past(100, 345), 440);
        assert_eq!(met3.nearest(0, 680), 340);
        assert_eq!(met3.nearest(0, 685), 1020);
        assert_eq!(met3.nearest(0, 675), 340);
        assert!(met3.holds(0, 1020) && !met3.holds(0, 1025) && met3.holds(100, 1120));
    }

    #[test]
    fn model_values_read() {
        let text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.5e-08}\n";
        assert_eq!(param_value(text, "sw_cap_mim_ca"), Some(2e-15));
        assert_eq!(param_value(text, "sw_cap_mim_dw"), Some(1.5e-7));
        assert_eq!(param_value(".param sw_cap_mim_ca = {abc}\n", "sw_cap_mim_ca"), None);
        assert_eq!(param_value(text, "sw_cap_mim"), None);
        let tech = "drc\n defaultoverlap allm5 metal5 allm4 metal4 1.0\nend\nextract\n defaultoverlap allm5 metal5 allm4 metal4 68.33\n defaultoverlap allm5 metal5 allm4 metal4 60.0\nend\n";
        assert_eq!(magic_overlap(tech, "allm5 metal5 allm4 metal4"), Some(68.33));
        assert_eq!(magic_overlap(tech, "allm5 metal5 allm3 metal3"), None);
    }

    const XHIGH: &str = ".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n+ w=1 l=1\n.param  leff = {l-0.0592}\n\
        + weff = {w-0.056+2*sw_polycd}\n+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}\n\
        + rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))} ;  crowding\n\
        + rhead = {rhead0*sw_poly_head_res*(1+0)}\nrend1 r0 t1 reshead r = {rhead}\nrend2 t2 r1 reshead r = {rhead}\n\
        rbody t1 t2 resbody r = {rbody*(1)}\n.ends sky130_fd_pr__res_xhigh_po\n";

    #[test]
    fn xhigh_terms_checked() {
        assert_eq!(missing_xhigh_term(XHIGH), None);
        assert_eq!(missing_xhigh_term(&XHIGH.replace("0.0592", "0.06")), Some("leff={l-0.0592}"));
        assert!(missing_xhigh_term(&XHIGH.replace("rend2", "rend3")).is_some());
        let cut = XHIGH.replace("rbody t1", ".ends\nrbody t1");
        assert!(missing_xhigh_term(&cut).is_some());
        let model = XhighModel { sheet: 2000.0, polycd: 0.0, head_scale: 1.0 };
        let narrow = model.resistance(350, 10000);
        assert!((narrow - 73_546.6).abs() < 0.1, "{narrow}");
        let wide = model.resistance(5730, 10000);
        assert!((wide - (2000.0 * 9.9408 / 5.674 + 2.0 * 188.2 / 7.084)).abs() < 1e-6, "{wide}");
    }

    #[test]
    fn generator_and_extraction_read() {
        let tcl = "proc sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults {} {\n    return {w 0.350 l 0.50 m 1 wmin 0.350 lmin 0.50 \\\n\t\tsnake 0}\n}\n\
                   proc sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults {} {\n    return {w 0.690 lmin abc}\n}\n";
        assert_eq!(generator_default(tcl, "sky130_fd_pr__res_xhigh_po_0p35", "lmin"), Some(0.5));
        assert_eq!(generator_default(tcl, "sky130_fd_pr__res_xhigh_po_0p69", "lmin"), None);
        assert_eq!(generator_default(tcl, "sky130_fd_pr__res_xhigh_po_1p41", "lmin"), None);
        assert_eq!(generator_default(tcl, "sky130_fd_pr__res_xhigh_po_0p35", "lmax"), None);
        let tech = "drc\n device msubcircuit sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp a1>9 a1<10\nend\nextract\n\
                    device msubcircuit sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp *pdiff \\\n\tpwell,space/w a1>0.45 a1<0.47\n\
                    device bjt sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp *pdiff a1>0.45 a1<0.48\n\
                    device rsubcircuit sky130_fd_pr__res_xhigh_po_0p35 uhrpoly \\\n\txpc error w>0.34 l=l+0.16\nend\n";
        assert_eq!(extraction_window(tech, "sky130_fd_pr__pnp_05v5_W0p68L0p68", "a1"), Some((0.45, 0.47)));
        assert_eq!(extraction_window(tech, "sky130_fd_pr__res_xhigh_po_0p35", "w"), None);
        assert_eq!(extraction_window(tech, "sky130_fd_pr__pnp_05v5_W3p40L3p40", "a1"), None);
    }

    #[test]
    fn sizes_in_the_name() {
        assert!(size_parameters(PNP_05V5[1].2).is_empty());
        assert_eq!(size_parameters(RES_XHIGH_PO[4].1), ["l"]);
        assert_eq!(size_parameters(NFET_01V8), ["w", "l"]);
    }

    #[test]
    fn unknown_kit_refused() {
        let err = Kit::open_at("nokit", Path::new("/nonexistent")).unwrap_err();
        assert_eq!(err.field, "kit");
        assert!(err.message.contains("nokit"));
    }

    const MODELS: &str = ".subckt  other d g s b\n.model x.1 nmos\n+ lmin = 1E-6 lmax = 2E-6 wmin = 1E-6\n+ wmax = 2E-6\n.ends other\n\
        .subckt  dev d g s b  mult=1\n.model m.1 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3.6E-7\n+ wmax = 3.9E-7 version = 4.5\n\
        .model m.2 nmos\n+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 3.6E-7\n+ wmax = 3.9E-7\n.ends dev\n";

    #[test]
    fn bins_parsed() {
        let bins = parse_bins(MODELS, "dev");
        assert_eq!(bins, vec![Bin { lmin: 150, lmax: 180, wmin: 360, wmax: 390 }, Bin { lmin: 8000, lmax: 20200, wmin: 360, wmax: 390 }]);
        assert!(bins[0].holds(360, 150));
        assert!(!bins[0].holds(390, 150));
        assert!(parse_bins(MODELS, "absent").is_empty());
    }
}
