CROSSINGS := sf_hot_low,sf_cold_high,fs_hot_low,fs_cold_high,ss_wcs_hot_low,ff_bcs_cold_high
CROSSING_BENCHES := function trimmed supply margins wake powerdown active loop startup supply_step

# short benches at the crossings outside CI; the log keeps failures too
.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings
	signoff sim mk/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/crossings/run 2>&1 | tee build/crossings/crossings.log

TRIM_CORNERS := tt_typ,tt_bcs,tt_wcs,ss_typ,ss_bcs,ss_wcs,ff_typ,ff_bcs,ff_wcs,sf_typ,sf_bcs,sf_wcs,fs_typ,fs_bcs,fs_wcs

# the trim range at every crossing of MOS and resistor corners, for the trim budget
.PHONY: trim-range
trim-range: netlists
	@mkdir -p build/trim_range
	signoff sim mk/trim_range.toml trim_range --corner $(TRIM_CORNERS) --samples 0 -j 4 \
	  --out build/trim_range/run 2>&1 | tee build/trim_range/trim_range.log
