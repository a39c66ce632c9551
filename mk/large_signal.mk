# Large-signal figures of the channel at one corner, outside CI (benches/large_signal.toml)

CORNER ?= tt
LARGE_SIGNAL_CONFIG  := benches/large_signal.toml
LARGE_SIGNAL_BENCHES := thd compression iip3 iip3_oob blocker
LARGE_SIGNAL_LOGS    := build/large_signal
LARGE_SIGNAL_RUNS    := $(LARGE_SIGNAL_BENCHES:%=large-signal-%)

.PHONY: large-signal $(LARGE_SIGNAL_RUNS)

# The benches run three at a time, because the machine's cores are shared.
# Every bench's figures are printed in one table at the end (also kept in
# build/large_signal/summary_CORNER.md), and a bench that failed fails the
# target.
large-signal: check-corner layout
	@mkdir -p $(LARGE_SIGNAL_LOGS)
	@status=0; \
	$(MAKE) --no-print-directory -j3 -k $(LARGE_SIGNAL_RUNS) || status=1; \
	python3 benches/large_signal.py summary $(CORNER) \
	  $(foreach bench,$(LARGE_SIGNAL_BENCHES),$(bench)=build/signoff/large_signal.sim.$(bench)/spec/$(bench)/$(CORNER)/post.log) \
	  > $(LARGE_SIGNAL_LOGS)/summary_$(CORNER).md || status=1; \
	cat $(LARGE_SIGNAL_LOGS)/summary_$(CORNER).md; \
	exit $$status

# The run folder is emptied first, so that a failed run leaves no figures of an
# earlier one behind.
$(LARGE_SIGNAL_RUNS): large-signal-%:
	@rm -rf build/signoff/large_signal.sim.$*
	@start=$$(date +%s); \
	signoff sim $(LARGE_SIGNAL_CONFIG) $* --corner $(CORNER) --samples 0 > $(LARGE_SIGNAL_LOGS)/$*_$(CORNER).log 2>&1; \
	status=$$?; \
	echo "$* at $(CORNER): $$(( $$(date +%s) - start )) s, log $(LARGE_SIGNAL_LOGS)/$*_$(CORNER).log"; \
	test $$status = 0 || { tail -n 3 $(LARGE_SIGNAL_LOGS)/$*_$(CORNER).log; exit 1; }
