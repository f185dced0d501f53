# DESIGN RUNS ON THE SCHEMATIC
# Device headroom at each corner; every run is made, and the target fails if any row missed or any run failed.
HEADROOM_CORNERS := tt ss_1p08v_m40c ff_1p32v_125c
.PHONY: headroom
headroom:
	@status=0; for corner in $(HEADROOM_CORNERS); do for bench in ota1_headroom ota2_headroom; do \
	  $(SIGNOFF) sim design/headroom.toml $$bench --corner $$corner --schematic --out build/design/$$bench-$$corner || status=1; \
	done; done; exit $$status
