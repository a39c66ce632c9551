loop stability in place, Tian's double injection at zero-volt probes
.include probed.sp
.include frame_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu

* R_FB and C1 replicas, for the biquad's own time constant at this corner
xrref rref 0 0 sky130_fd_pr__res_high_po_2p85 l=172.59
vrref rref 0 dc 0.1
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
vcref cref 0 dc 0 ac 1

.control
* the input source stays quiet here
alter @vd[acmag]=0

* f_rc = 1/(2 pi R_FB C1), the biquad's f0 at this corner were the op-amps ideal
op
let rfb_kohm = 0.1/abs(i(vrref))/1e3
set rfb_kohm = "$&rfb_kohm"
ac lin 1 1e6 1e6
let c1_pf = abs(i(vcref))/(2*pi*1e6)*1e12
let frc_mhz = 1e3/(2*pi*$rfb_kohm*c1_pf)
set frc_mhz = "$&frc_mhz"
print frc_mhz
alter vcref acmag=0

* Each loop is broken by a pair of 0 V probes, one per side, with a current source on the load side.
* The DM loops use the probes in the level, the CMFB loops the probes inside opamp_fd.
* Middlebrook's combination of the two injections, T = (Tv*Ti - 1)/(Tv + Ti + 2), is Tian's loop gain.
* the A1 common-mode loop is broken inside a1_load, between its sinks and its pins
foreach index 1 2 3 4 5
    set bq = xchan.xpath.xtt
    if $index = 1
      set loop = opamp1
      set mode = 1
      set vprobe = vpr1
      set iprobe = ipr1
      set driver = p1
    end
    if $index = 2
      set loop = cmfb1
      set mode = 0
      set vprobe = xop1.vprobe
      set iprobe = ipr1
      set driver = xop1.drv
    end
    if $index = 3
      set loop = opamp2
      set mode = 1
      set vprobe = vpr2
      set iprobe = ipr2
      set driver = p2
    end
    if $index = 4
      set loop = cmfb2
      set mode = 0
      set vprobe = xop2.vprobe
      set iprobe = ipr2
      set driver = xop2.drv
    end
    if $index = 5
      set loop = a1_cm
      set bq = xchan.xpath
      set mode = 0
      set vprobe = xload.vprobe
      set iprobe = iprcm
      set driver = xload.drv
    end
    if $mode = 1
      set phase = 180
    else
      set phase = 0
    end

    * voltage injection (sweeps from 10 kHz give the margins of sweeps from 100 Hz)
    alter @v.{$bq}.{$vprobe}p[acmag]=1
    alter @v.{$bq}.{$vprobe}n[acmag]=1
    alter @v.{$bq}.{$vprobe}n[acphase]=$phase
    ac dec 40 1e4 2g
    alter @v.{$bq}.{$vprobe}p[acmag]=0
    alter @v.{$bq}.{$vprobe}n[acmag]=0
    alter @v.{$bq}.{$vprobe}n[acphase]=0
    if $mode = 1
      let va = v({$bq}.{$driver}p) - v({$bq}.{$driver}n)
    else
      let va = v({$bq}.{$driver}p) + v({$bq}.{$driver}n)
    end
    * the load side sits 1 V above the driver side on each probe
    let tv = -va / (va + 2)
    set vplot = $curplot

    * current injection
    alter @i.{$bq}.{$iprobe}p[acmag]=1
    alter @i.{$bq}.{$iprobe}n[acmag]=1
    alter @i.{$bq}.{$iprobe}n[acphase]=$phase
    ac dec 40 1e4 2g
    alter @i.{$bq}.{$iprobe}p[acmag]=0
    alter @i.{$bq}.{$iprobe}n[acmag]=0
    alter @i.{$bq}.{$iprobe}n[acphase]=0
    if $mode = 1
      let ir = -(i(v.{$bq}.{$vprobe}p) - i(v.{$bq}.{$vprobe}n))
    else
      let ir = -(i(v.{$bq}.{$vprobe}p) + i(v.{$bq}.{$vprobe}n))
    end
    let ti = -ir / (ir + 2)

    * loop gain, unity-gain frequency and phase margin
    let tv = {$vplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_ph = 180 / pi * cph(loop)
    let loop_ph = loop_ph - 360 * floor((loop_ph[0] + 180) / 360)
    meas ac ugf when loop_db=0 fall=1
    meas ac ph_ugf find loop_ph when loop_db=0 fall=1
    let pm_{$loop}_deg = 180 + ph_ugf
    let ugf_{$loop}_mhz = ugf / 1e6
    let ugf_{$loop}_frc = ugf_{$loop}_mhz / $frc_mhz
    print pm_{$loop}_deg ugf_{$loop}_mhz ugf_{$loop}_frc
end
.endc
.end
