# Views from the descriptions, then one sign-off run a configuration, side by side

FURL = target/release/furl
DESIGNS = designs/primitives.toml designs/sizes.toml designs/hpf.toml designs/relax.toml
CONFIGS = primitives hpf relax
SIGNOFF_RUNS = $(CONFIGS:%=signoff-%)

.PHONY: all views test clean $(SIGNOFF_RUNS)

all: views
	@$(MAKE) --no-print-directory -j$(words $(CONFIGS)) $(SIGNOFF_RUNS)

views:
	cargo build --release --locked
	rm -rf build/gds build/spice build/lef
	$(FURL) build $(DESIGNS) --out build

test: views
	$(FURL) rules build/gds/*.gds
	cargo test --release --locked
	@$(MAKE) --no-print-directory -j$(words $(CONFIGS)) $(SIGNOFF_RUNS)

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
$(SIGNOFF_RUNS): signoff-%:
	@signoff run signoff/$*.toml > build/$*.signoff.txt 2>&1; status=$$?; cat build/$*.signoff.txt; exit $$status

clean:
	rm -rf build spec
