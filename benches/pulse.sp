* Matrim wake after a short PD pulse from the running state, code 16

.include ../spice/matrim.spice

.param vdd=1.8
.param pulse_ns=30
.param pulse_us=7
VDD vdd 0 {vdd}
VPD pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {pulse_us * 1e-6} 0 {pulse_us * 1e-6 + 1e-9} {vdd}
+ {pulse_us * 1e-6 + 1e-9 + pulse_ns * 1e-9} {vdd} {pulse_us * 1e-6 + 2e-9 + pulse_ns * 1e-9} 0)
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
save v(vref) v(pd)
foreach width 30 100 300
  alterparam pulse_ns = $width
  reset

  * wake at 1 us, pulse at 7 us, record from 6 us
  tran 2n 18u 6u 2n

  * write a record only when the first wake has settled before the pulse
  let vref_before = 0
  meas tran vref_before avg v(vref) from=6.2u to=6.9u
  if (vref_before > 1.15) & (vref_before < 1.25)
    wrdata pulse_{$width}.dat v(vref) v(pd)
  else
    echo "not running before the $width ns pulse: VREF $&vref_before V"
  end
end

* toggle PD inside the wake window: 50 ns high, 0.15 us after the first release
alterparam pulse_us = 1.15
alterparam pulse_ns = 50
reset
tran 2n 8u 1.05u 2n
wrdata toggle.dat v(vref) v(pd)
.endc

.end
