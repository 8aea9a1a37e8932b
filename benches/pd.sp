* Matrim power-down bench: VDD current with PD high

.include ../spice/matrim.spice

.param vdd=1.8
VDD vdd 0 {vdd}
VPD pd_drive 0 {vdd}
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
save v(vref) i(VDD)
tran 20n 20u
meas tran idd_off avg i(VDD) from=10u to=20u
meas tran vref_off max v(vref) from=10u to=20u

* VREF must be held at 0 V in power-down
if vref_off < 0.05
  let ipd_na = -idd_off * 1e9
  print ipd_na
else
  echo "VREF not pulled down: $&vref_off V"
end
.endc

.end
