* The cells of bench trial
* coupling_cap
.subckt coupling_cap vreg x
XC1 x vreg cap_cmim w=36u l=36u
.ends coupling_cap
