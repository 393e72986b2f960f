* Coupling capacitor from VREG to the comparator node X
.subckt coupling_cap vreg x
* 36.5 um square MIM, about 2 pF: 0.95 coupling ratio against about 100 fF of gates on X
* top plate on X, so the bottom plate's substrate parasitic hangs on VREG
XC1 x vreg cap_cmim w=36.5u l=36.5u
.ends coupling_cap
