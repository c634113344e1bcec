# radka28 corner crossings

CROSSINGS_CONFIG := crossings/radka28.toml
CROSSINGS_CORNERS := ss_cold ff_hot_low ss_cold_rc_bcs ss_hot_rc_bcs ff_cold_rc_wcs
CROSSINGS_BENCHES := sp noise startup supply loop trim
CROSSINGS_LOGS := build/crossings

.PHONY: crossings

# Run every bench once at every crossing, one run at a time.
# Trim runs with --samples 0, so it gives the nominal run without the mismatch draws.
# signoff sim exits 1 on a missed row as well as on a failed run, so a failed run is
# found by its rows being "not measured" and stops the target only at the end.
crossings: netlist venv
	@mkdir -p $(CROSSINGS_LOGS)
	@failed=""; \
	for corner in $(CROSSINGS_CORNERS); do \
	  for bench in $(CROSSINGS_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    options=""; \
	    if [ $$bench = trim ]; then options="--samples 0"; fi; \
	    log=$(CROSSINGS_LOGS)/$$corner.$$bench.log; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$options > $$log 2>&1; \
	    status=$$?; \
	    cat $$log; \
	    if [ $$status -gt 1 ] || grep -q 'not measured' $$log; then failed="$$failed $$bench@$$corner"; fi; \
	  done; \
	done; \
	echo "Logs of every run: $(CROSSINGS_LOGS)"; \
	if [ -n "$$failed" ]; then echo "crossings: no figures from$$failed"; exit 1; fi
