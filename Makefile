# Views from the descriptions, then one sign-off run a configuration, side by side

FURL = target/release/furl
DESIGNS = designs/primitives.toml designs/sizes.toml designs/hpf.toml designs/relax.toml designs/ptat.toml designs/cmamp.toml
CONFIGS = primitives hpf relax ptat cmamp
SIGNOFF_RUNS = $(CONFIGS:%=signoff-%)

# Sign-off runs that may go beside cargo test. The others wait for it, because its extraction cases write their
# cells into build/ while a run of the same configuration would read them. The tests are compiled first, so that
# a fault's copy of the project never takes target/ in the middle of a build.
BESIDE_TESTS = relax ptat cmamp
AFTER_TESTS = $(filter-out $(BESIDE_TESTS),$(CONFIGS))

.PHONY: all views test cargo-test datasheet clean $(SIGNOFF_RUNS)

all: views
	@$(MAKE) --no-print-directory -j$(words $(CONFIGS)) $(SIGNOFF_RUNS)

views:
	cargo build --release --locked
	rm -rf build/gds build/spice build/lef build/xschem
	$(FURL) build $(DESIGNS) --out build

test: views
	$(FURL) rules $(DESIGNS:%=--design %) build/gds/*.gds
	cargo test --release --locked --no-run
	@status=0; \
	$(MAKE) --no-print-directory -k -j$(words x $(BESIDE_TESTS)) cargo-test $(BESIDE_TESTS:%=signoff-%) || status=1; \
	$(MAKE) --no-print-directory -k -j$(words $(AFTER_TESTS)) $(AFTER_TESTS:%=signoff-%) || status=1; \
	exit $$status

cargo-test:
	cargo test --release --locked

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
$(SIGNOFF_RUNS): signoff-%:
	@signoff run signoff/$*.toml > build/$*.signoff.txt 2>&1; status=$$?; cat build/$*.signoff.txt; exit $$status

# After a sign-off run of the high-pass: its datasheet from the values the run left
datasheet:
	$(FURL) datasheet build/signoff/hpf/spec/values.csv signoff/hpf.limits.toml > doc/datasheet.rst

clean:
	rm -rf build spec
