# a stand-in for the flow's Makefile, whose steps fail or stall as the test asks
synth floorplan place cts route finish:
	@echo "step $@ with $(DESIGN_CONFIG)"
	@if [ "$(FAKE_FAIL)" = "$@" ]; then echo "error in $@"; exit 1; fi
	@if [ "$(FAKE_STALL)" = "$@" ]; then sleep 30; fi
