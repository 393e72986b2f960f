* StrongARM resolves 1 mV either way within the evaluation half cycle, no offset trim

.param period=4n

* supply and clock; evaluation while clk is low, from 2.5 ns in every cycle
Vsup sup 0 {vdd}
Rsup sup vdd 1
Vclk clks 0 PULSE(0 {vdd} 0.5n 60p 60p 1.94n {period})
Rclk clks clk 200

* reference, through its filter
Vref refs 0 {vref}
Rref refs vref 300
Cref vref 0 1p

* vreg through the domain: +20 mV, then -1 and +1 mV alternated, changed 0.5 ns after each rising edge
Vregs regs 0 PWL(0 {vref+20m} 4.9n {vref+20m} 5n {vref-1m} 8.9n {vref-1m} 9n {vref+1m}
+ 12.9n {vref+1m} 13n {vref-1m} 16.9n {vref-1m} 17n {vref+1m} 20.9n {vref+1m} 21n {vref-1m}
+ 24.9n {vref-1m} 25n {vref+1m})
Rreg regs vreg 1
Creg vreg 0 200p

Xdut clk vref vreg cmp vdd 0 strongarm

* next stage: input wire and a minimum inverter
Ccmp cmp 0 5f
XMLN cmpb cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMLP cmpb cmp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

.control
set num_threads=1
save clk cmp vdd
tran 5p 30n 0 10p

let vsupply = 1e30
meas tran vsupply find v(vdd) at=0.4n
if vsupply gt 1e29
  echo "error: supply not measured"
  quit 1
end
let half = vsupply/2

* Each cycle from the second on flips the decision; cmp is high for vreg below vref.
let decision = 0
let j = 1
while j lt 7
  let tstart = 2.2e-9 + 4e-9*j
  let tbefore = 4.45e-9 + 4e-9*j
  let tdec = 1e30
  let cbefore = 1e30
  meas tran tdec trig v(clk) val=$&half fall=1 td=$&tstart targ v(cmp) val=$&half cross=1 td=$&tstart
  meas tran cbefore find v(cmp) at=$&tbefore
  if tdec gt 1e29 or cbefore gt 1e29
    echo "error: no decision in cycle $&j"
    quit 1
  end
  let want = (j % 2) eq 1
  if (cbefore gt half) ne want
    echo "error: wrong decision in cycle $&j"
    quit 1
  end
  if tdec gt decision
    let decision = tdec
  end
  let j = j + 1
end
let decision_ps = 1e12*decision
echo "decision_ps = $&decision_ps"
.endc
.end
