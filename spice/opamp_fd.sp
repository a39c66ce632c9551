* Fully differential op-amp: main amplifier and its CMFB amplifier
.subckt opamp_fd vdd vss ib vcm inp inn outp outn
xmain vdd vss ib vcmfb inp inn outp outn opamp_main
xcmfb vdd vss ib vcm outp outn vcmfb opamp_cmfb

* wire load between the leaves
cwcmfb vcmfb vss 10f
.ends opamp_fd
