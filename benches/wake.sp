* Matrim wake-up bench: PD release into 10 pF at code 16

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
save v(vref) v(pd) v(xdut.start)
tran 2n 12u 0 2n
wrdata wake.dat v(vref) v(pd)
wrdata wake_start.dat v(xdut.start) v(pd)
.endc

.end
