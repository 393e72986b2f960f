StrongARM comparator: decision time, 1 mV resolution, supply current

* supply, clock and inputs
Vsup sup 0 {vdd}
Rsup sup vdd 1
Vclk clks 0 PULSE(0 {vdd} 0.5n 75p 75p 1.925n 4n)
Rclk clks clk 200
Vref refs 0 {vref}
Rref refs vref 300

* Overdrive of vreg against vref, one value a cycle, changed 0.5 ns after each rising edge:
* +20, -20, then +2, -2, +2, -2 mV, then 1 mV held three cycles each way and alternated.
Vreg regs 0 PWL(0 {vref+0.020} 5n {vref+0.020} 5.1n {vref-0.020} 9n {vref-0.020} 9.1n {vref+0.002}
+ 13n {vref+0.002} 13.1n {vref-0.002} 17n {vref-0.002} 17.1n {vref+0.002} 21n {vref+0.002} 21.1n {vref-0.002}
+ 25n {vref-0.002} 25.1n {vref+0.001} 37n {vref+0.001} 37.1n {vref-0.001} 49n {vref-0.001} 49.1n {vref+0.001}
+ 53n {vref+0.001} 53.1n {vref-0.001} 57n {vref-0.001} 57.1n {vref+0.001} 61n {vref+0.001} 61.1n {vref-0.001})
Rreg regs vreg 1
Creg vreg 0 200p

Xdut clk vref vreg cmp vdd 0 strongarm

* adc_bridge input and wire, estimated
Ccmp cmp 0 5f

.control
set num_threads=1
save clk cmp vdd refs regs vsup#branch
tran 2p 66n 0 10p

meas tran vsupply find v(vdd) at=0.4n
let half = vsupply/2

* decision time at 2 mV, both directions
meas tran fall2 trig v(clk) val=$&half fall=1 td=10n targ v(cmp) val=$&half fall=1 td=10n
meas tran rise3 trig v(clk) val=$&half fall=1 td=14n targ v(cmp) val=$&half rise=1 td=14n
meas tran fall4 trig v(clk) val=$&half fall=1 td=18n targ v(cmp) val=$&half fall=1 td=18n
meas tran rise5 trig v(clk) val=$&half fall=1 td=22n targ v(cmp) val=$&half rise=1 td=22n
let decision_ps = 1e12*max(max(fall2, rise3), max(fall4, rise5))

* 1 mV, checked just before and after each next rising edge
let resolves_1mv = 1
let k = 6
while k lt 16
  let tfire = 4e-9*k + 2.4e-9
  let tbefore = 4e-9*k + 4.4e-9
  let tafter = 4e-9*k + 4.8e-9
  meas tran vplus find v(refs) at=$&tfire
  meas tran vminus find v(regs) at=$&tfire
  meas tran cbefore find v(cmp) at=$&tbefore
  meas tran cafter find v(cmp) at=$&tafter
  let want = vplus gt vminus
  if (cbefore gt half) ne want
    let resolves_1mv = 0
  end
  if (cafter gt half) ne want
    let resolves_1mv = 0
  end
  let k = k + 1
end

* supply current over fifteen whole cycles
meas tran isupply avg i(vsup) from=4.5n to=64.5n
let iavg_ua = -1e6*isupply

echo "decision_ps = $&decision_ps"
echo "resolves_1mv = $&resolves_1mv"
echo "iavg_ua = $&iavg_ua"
.endc
.end
