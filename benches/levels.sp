* The product levels, which the decks include; the leaves come from signoff
.include ../spice/opamp_fd.sp
.include ../spice/a1_load.sp
.include ../spice/tow_thomas.sp
.include ../spice/lofcal_path.sp
.include ../spice/lofcal_channel.sp
.include ../spice/lofcal_iq.sp
