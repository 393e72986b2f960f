StrongARM comparator: decision time, 1 mV resolution, supply current

.param period=4n span=24m rstep=0.75m ncyc=64
.param tfall0={2.53n + 2*period}

* supply and clock
Vsup sup 0 {vdd}
Rsup sup vdd 1
Vclk clks 0 PULSE(0 {vdd} 0.5n 60p 60p 1.94n {period})
Rclk clks clk 200

* reference, through its filter
Vref refs 0 {vref}
Rref refs vref 300
Cref vref 0 1p

* vreg, through the domain
* regs is vref + gramp*ramp + gseq*(center + seq). The first run sweeps the ramp, the second applies the
* decision sequence about the trip point that the first run found.
Bregs regs 0 V = {vref} + v(gramp)*v(ramp) + v(gseq)*(v(center) + v(seq))
Vgramp gramp 0 1
Vgseq gseq 0 0
Vcenter center 0 0
Rreg regs vreg 1
Creg vreg 0 200p

* offset ramp
* Up and down at rstep a cycle, with the two sample grids a half step apart and neither on zero, so a
* noise-free run never decides on a zero input.
Vramp ramp 0 PWL(0 {-span + rstep/4 - tfall0*rstep/period}
+ {tfall0 + (ncyc - 0.25)*period} {span}
+ {tfall0 + (2*ncyc + 1)*period} {span - rstep/4 - (ncyc + 1)*rstep})

* decision sequence, one value a cycle (offset from the trip point), changed 0.5 ns after each rising edge:
* +20 -20 mV, then +1 -1 mV alternated, +1 mV held three cycles, -1 mV held three cycles, +1 -1 mV,
* then vreg at vdd, 0, 1.1, 0.5, 1.05, 0.9 V, vdd and 0
Vseq seq 0 PWL(0 20m 4.9n 20m 5n -20m 8.9n -20m 9n 1m 12.9n 1m 13n -1m 16.9n -1m 17n 1m
+ 20.9n 1m 21n -1m 24.9n -1m 25n 1m 28.9n 1m 29n -1m 32.9n -1m 33n 1m 44.9n 1m 45n -1m
+ 56.9n -1m 57n 1m 60.9n 1m 61n -1m 64.9n -1m 65n {vdd - vref} 68.9n {vdd - vref} 69n {-vref}
+ 72.9n {-vref} 73n 0.1 76.9n 0.1 77n -0.5 80.9n -0.5 81n 0.05 84.9n 0.05 85n -0.1
+ 88.9n -0.1 89n {vdd - vref} 92.9n {vdd - vref} 93n {-vref})

Xdut clk vref vreg cmp vdd 0 strongarm

* next stage: input wire and a minimum inverter
Ccmp cmp 0 5f
XMLN cmpb cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMLP cmpb cmp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

.control
set num_threads=1
save clk cmp vdd ramp seq vsup#branch

* offset, from the ramp
tran 5p 522n 0 20p

let vsupply = 1e30
meas tran vsupply find v(vdd) at=0.4n
if vsupply gt 1e29
  echo "error: supply not measured"
  quit 1
end
let half = vsupply/2
* ramp as set by the .param line above
let span = 24e-3
let rstep = 0.75e-3
let ncyc = 64

let nhigh = 0
let nlow = 0
let k = 0
while k lt 2*ncyc
  let tsample = 4.45e-9 + 4e-9*(k + 2)
  let c = 1e30
  meas tran c find v(cmp) at=$&tsample
  if c gt 1e29
    echo "error: cmp not measured at $&tsample"
    quit 1
  end
  if k lt ncyc
    if c gt half
      let nhigh = nhigh + 1
    end
  else
    if c lt half
      let nlow = nlow + 1
    end
  end
  let k = k + 1
end

if nhigh lt 1 or nhigh gt ncyc - 1 or nlow lt 1 or nlow gt ncyc - 1
  echo "error: the decision did not flip inside +-24 mV (up $&nhigh high, down $&nlow low of $&ncyc)"
  quit 1
end
let tripup = -span + rstep/4 + (nhigh - 0.5)*rstep
let tripdown = span - rstep/4 - (nlow - 0.5)*rstep
let offset = (tripup + tripdown)/2
let offset_mv = 1e3*offset
let hysteresis_mv = 1e3*(tripup - tripdown)
set offset_text = "$&offset_mv"
set hysteresis_text = "$&hysteresis_mv"
set offset_volts = "$&offset"

* decisions, centred on this sample's trip point
* The 1 mV overdrive is taken from the trip point, so that a mismatch sample is judged on its
* resolution, while its offset is reported apart.
alter vgramp dc = 0
alter vgseq dc = 1
alter vcenter dc = $offset_volts
tran 5p 97n 0 10p

let vsupply = 1e30
meas tran vsupply find v(vdd) at=0.4n
if vsupply gt 1e29
  echo "error: supply not measured"
  quit 1
end
let half = vsupply/2

* decision time at every change of the decision inside the 1 mV cycles
let decision = 0
let j = 2
while j lt 16
  if j lt 9 or j eq 11 or j eq 14 or j eq 15
    let tstart = 2.2e-9 + 4e-9*j
    let tdec = 1e30
    meas tran tdec trig v(clk) val=$&half fall=1 td=$&tstart targ v(cmp) val=$&half cross=1 td=$&tstart
    if tdec gt 1e29
      echo "error: no decision after the falling edge of cycle $&j"
      quit 1
    end
    if tdec gt decision
      let decision = tdec
    end
  end
  let j = j + 1
end
let decision_ps = 1e12*decision

* every decision, just before the next rising edge and after it
let resolves_1mv = 1
let full_range_ok = 1
let j = 2
while j lt 24
  let tfire = 2.53e-9 + 4e-9*j
  let tbefore = 4.45e-9 + 4e-9*j
  let tafter = 4.9e-9 + 4e-9*j
  let input = 1e30
  let cbefore = 1e30
  let cafter = 1e30
  meas tran input find v(seq) at=$&tfire
  meas tran cbefore find v(cmp) at=$&tbefore
  meas tran cafter find v(cmp) at=$&tafter
  if input gt 1e29 or cbefore gt 1e29 or cafter gt 1e29
    echo "error: decision of cycle $&j not measured"
    quit 1
  end
  let want = input lt 0
  let right = ((cbefore gt half) eq want) and ((cafter gt half) eq want)
  if right eq 0
    if j lt 16
      let resolves_1mv = 0
    else
      let full_range_ok = 0
    end
  end
  let j = j + 1
end

* supply current over the fourteen 1 mV cycles
let isupply = 1e30
meas tran isupply avg i(vsup) from=8.5n to=64.5n
if isupply gt 1e29
  echo "error: supply current not measured"
  quit 1
end
let iavg_ua = -1e6*isupply

echo "offset_mv = $offset_text"
echo "hysteresis_mv = $hysteresis_text"
echo "decision_ps = $&decision_ps"
echo "resolves_1mv = $&resolves_1mv"
echo "full_range_ok = $&full_range_ok"
echo "iavg_ua = $&iavg_ua"
.endc
.end
