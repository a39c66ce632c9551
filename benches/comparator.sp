comparator decisions, delay and kickback

* supply and 1 MHz strobe, high from 0.5 us in every period
vs vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 50

* differential input, one value a period, stepped 0.1 us into the reset phase
vdiff vd 0 pwl(0 1m 1.1u 1m 1.11u -1m 2.1u -1m 2.11u 100u 3.1u 100u 3.11u -100u
+ 4.1u -100u 4.11u 0.5 5.1u 0.5 5.11u -100u 6.1u -100u 6.11u -0.5 7.1u -0.5 7.11u 100u
+ 8.1u 100u 8.11u -100u 9.1u -100u 9.11u 1m)
bsp srcp 0 v=0.5+v(vd)/2
bsn srcn 0 v=0.5-v(vd)/2

* source, 1 kOhm and 1 pF per side
rsp srcp inp 1k
rsn srcn inn 1k
csp inp 0 1p
csn inn 0 1p

xdut vdd 0 clk inp inn q comparator
cq q 0 10f

.save v(clk) v(q) v(inp) v(inn) v(srcp) v(srcn) v(vdd) i(vs)
* 100 uV against nodes near 1.8 V needs a tight reltol, the default 1e-3 gives false decisions
.options reltol=1e-5
.tran 1n 10.6u 0 2n

.control
run
compose expect values 1 0 1 0 1 0 0 1 0 1
let half = v(vdd)[0]/2
let cmp_errors = 0
let cmp_delay_ns = 0
let kick = 0
let idle = 0
let kickp = v(inp) - v(srcp)
let kickn = v(inn) - v(srcn)
let kickd = kickp - kickn
let kdiff = 0

let k = 0
while k < 10
  * q just before the falling edge and again late in the reset phase
  let tread = k*1u + 0.99u
  meas tran qa find v(q) at=$&tread
  let tread = k*1u + 1.4u
  meas tran qb find v(q) at=$&tread
  if (qa > half) ne (expect[k] > 0.5)
    let cmp_errors = cmp_errors + 1
  end
  if (qb > half) ne (expect[k] > 0.5)
    let cmp_errors = cmp_errors + 1
  end

  * delay, on strobes where q must toggle
  if k > 0
    if expect[k] ne expect[k-1]
      let tstart = k*1u + 0.4u
      meas tran dly trig v(clk) val=$&half rise=1 td=$&tstart targ v(q) val=$&half cross=1 td=$&tstart
      let cmp_delay_ns = max(cmp_delay_ns, dly*1e9)
    end
  end

  * kickback, both clock edges of this period, clear of the input steps
  let tfrom = k*1u + 0.25u
  let tto = k*1u + 1.09u
  meas tran kpmax max kickp from=$&tfrom to=$&tto
  meas tran kpmin min kickp from=$&tfrom to=$&tto
  meas tran knmax max kickn from=$&tfrom to=$&tto
  meas tran knmin min kickn from=$&tfrom to=$&tto
  meas tran kdmax max kickd from=$&tfrom to=$&tto
  meas tran kdmin min kickd from=$&tfrom to=$&tto
  let kick = max(kick, max(max(abs(kpmax), abs(kpmin)), max(abs(knmax), abs(knmin))))
  let kdiff = max(kdiff, max(abs(kdmax), abs(kdmin)))

  * supply current in the reset phase, skipping the power-up period where the SR latch starts metastable
  if k > 0
  let tfrom = k*1u + 0.3u
  let tto = k*1u + 0.45u
  meas tran iidle avg i(vs) from=$&tfrom to=$&tto
  let idle = max(idle, abs(iidle))
  end
  let k = k + 1
end

let cmp_kick_mv = kick*1e3
let cmp_kick_diff_mv = kdiff*1e3
let cmp_idle_na = idle*1e9
print cmp_errors cmp_delay_ns cmp_kick_mv cmp_kick_diff_mv cmp_idle_na
.endc
.end
