* a1_switch_drive: break-before-make gate drive for A1's input switches
.subckt a1_switch_drive vdd vss sel12 sel3 ser12 shu12 ser3 shu3
xpair12 vdd vss sel12 ser12 shu12 a1_switch_drive_pair
xpair3 vdd vss sel3 ser3 shu3 a1_switch_drive_pair
.ends a1_switch_drive

* One pair of non-overlapping outputs. Each NOR waits for the other side's
* output to fall, so the dead time contains a NOR, two slow inverters and
* the output buffer, measured at the pins that drive the switches.
.subckt a1_switch_drive_pair vdd vss sel ser shu

* input buffer
xinn sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NOR
xinp sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges with the nMOS

* series side
xser_nor vdd vss sel_b shu ser_nor a1_switch_drive_nor
xser_delay vdd vss ser_nor ser_delay a1_switch_drive_delay
xser_out vdd vss ser_delay ser a1_switch_drive_buffer

* shunt side
xshu_nor vdd vss sel ser shu_nor a1_switch_drive_nor
xshu_delay vdd vss shu_nor shu_delay a1_switch_drive_delay
xshu_out vdd vss shu_delay shu a1_switch_drive_buffer
.ends a1_switch_drive_pair

.subckt a1_switch_drive_nor vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* two in series, so twice the single pMOS
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a1_switch_drive_nor

* Two long-channel inverters set most of the dead time. L = 2.5 gives about
* 3.4 ns at tt, 4.3 ns at ss_cold and 2.9 ns at ff_hot.
.subckt a1_switch_drive_delay vdd vss a y
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay, about equal edges
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay, about equal edges
.ends a1_switch_drive_delay

* Tapered by about 4 to drive two 10 um switch gates and the wire (about 50 fF)
* with edges of about 0.2 ns.
.subckt a1_switch_drive_buffer vdd vss a y
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the delay line
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the delay line
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output, about equal edges
.ends a1_switch_drive_buffer
