* Matrim main bench: PD release at code 16, settled VREF and supply current

.include ../spice/matrim.spice

.param vdd=1.8
VDD vdd 0 {vdd}
VPD pd_drive 0 pulse({vdd} 0 1u 1n 1n 1 2)
RPD pd_drive pd 1k
VT4 t4_drive 0 {vdd}
VT3 t3_drive 0 0
VT2 t2_drive 0 0
VT1 t1_drive 0 0
VT0 t0_drive 0 0
RT4 t4_drive trim4 1k
RT3 t3_drive trim3 1k
RT2 t2_drive trim2 1k
RT1 t1_drive trim1 1k
RT0 t0_drive trim0 1k
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p

* Skip the plain Newton start: from all-zero guesses it can put the
* res_xhigh_po network on a false solution, far outside the rails.
.option noopiter

.control
save v(vref) v(xdut.va) i(VDD)
tran 5n 20u
meas tran vref_settled avg v(vref) from=18u to=20u
meas tran va_settled avg v(xdut.va) from=18u to=20u
meas tran idd_settled avg i(VDD) from=18u to=20u

* print figures only once the core has started
if (vref_settled > 1.1) & (vref_settled < 1.3) & (va_settled > 0.5)
  let vref_v = vref_settled
  let idd_ua = -idd_settled * 1e6
  print vref_v idd_ua
else
  echo "core not started: VREF $&vref_settled V, VA $&va_settled V"
end
.endc

.end
