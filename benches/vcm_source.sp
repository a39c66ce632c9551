* vcm pin from a reference buffer of 100 Ohm; the input sources take vcm_ref
vcm vcm_ref 0 0.5
rvcm vcm_ref vcm 100
