* differential input vd with an applied offset vos, at vcm, through 200 Ohm a side
.subckt source vd vcm inp inn vos=0
eip ip0 vcm vd 0 0.5
ein in0 vcm vd 0 -0.5
vosp ip ip0 {vos/2}
vosn in in0 {-vos/2}
rsp ip inp 200
rsn in inn 200
.ends source
