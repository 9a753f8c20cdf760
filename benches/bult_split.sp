* Bult divider split: 10 nA into the dump node, both outputs held at 0.5 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut ibias outa outb 0 furl_bult10
ibias 0 ibias 10n
vouta outa 0 0.5
voutb outb 0 0.5
.control
set num_threads=1
op
let ia = -i(vouta)
let ib = -i(voutb)
let ratio = 10n / ia
let split_pct = 100 * (ia - ib) / (0.5 * (ia + ib))
let dump_v = v(ibias)
print ratio split_pct dump_v
.endc
.end
