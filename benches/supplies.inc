* The whole regulator as the benches see it: the macro, its controller through d_cosim, the supply,
* reference and clock through their source impedances, the static tuning code and the domain
* capacitance. Shared by the regulator, refresh-step and regulation decks.

* reltol 1e-3 is half the work of the blocks' 1e-4. The trapezoidal rule replaces the header's gear:
* about a fifth fewer timepoints on the clock edges. xmu 0.45 damps the rule a little, because
* undamped it rings on stiff nodes (vdd behind its 0.1 ohm) and stopped runs with "timestep too
* small". The pairs of runs that show what each moves are kept in the failure notes.
.options reltol=1e-3 method=trap xmu=0.45

.include $ROOT/cells/coprail_core.spice
.include $ROOT/benches/macro.inc
.model coprail_ctrl_model d_cosim simulation="$ROOT/build/cosim/coprail_cosim.so"

.param t_enable=20n
.param tune_lo0=0 tune_lo1=0 tune_lo2=1 tune_hi0=0 tune_hi1=0 tune_hi2=1

* supply, reference and clock, each through its source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Cref vref 0 1p
Vclock clk_source 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclock clk_source clk 50
Vreset rst_source 0 PULSE(0 {vdd} 5n 100p 100p 1 2)
Rreset rst_source rst_n 1k
Venable en_source 0 PULSE(0 {vdd} {t_enable} 100p 100p 1 2)
Renable en_source en 1k

* static tuning code, the default 100 on both sides
Vtl0 tune_lo0 0 {tune_lo0*vdd}
Vtl1 tune_lo1 0 {tune_lo1*vdd}
Vtl2 tune_lo2 0 {tune_lo2*vdd}
Vth0 tune_hi0 0 {tune_hi0*vdd}
Vth1 tune_hi1 0 {tune_hi1*vdd}
Vth2 tune_hi2 0 {tune_hi2*vdd}

Xdut vdd 0 vreg vref clk en rst_n tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 lock coprail_macro

* The domain: 200 pF, and a load that follows the programmed current above about 0.2 V and
* collapses towards 0 V, as a logic domain does, so the rail is never pulled below ground
* before start-up.
Cdomain vreg 0 200p
Vload_sense vreg load_node 0
Bload load_node 0 I = {1m} * v(iload_ma) * (1 - exp(-v(load_node)/0.05))

* The bench's lock timer runs at 1 V/us while lock is high, so that each event lands at the same
* point after the first lock at every corner.
Btimer 0 timer I = 1u * min(max((v(lock) - 0.4*{vdd}) / (0.2*{vdd}), 0), 1)
Ctimer timer 0 1p
Rtimer timer 0 1g
