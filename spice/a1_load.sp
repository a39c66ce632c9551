* A1 current sinks and their common-mode loop
.subckt a1_load vdd vss vcm ib_cm outp outn
xsink vss b outp outn a1_sink
xcmfb vdd vss vcm ib_cm outp outn b a1_cmfb

* wire load between the leaves
cwb b vss 10f
.ends a1_load
