* Matrim supply dips from the running state: VDD to 0 V, then to 0.9 V, each ramped back over 100 us

.include ../spice/matrim.spice

.param vdd=1.8
* ramp up and run, dip to 0 V and recover, dip to 0.9 V and recover
VDD vdd 0 pwl(0 0 100u {vdd} 150u {vdd} 160u 0 180u 0 280u {vdd} 330u {vdd} 340u 0.9 360u 0.9 460u {vdd})
VPD pd 0 0
RT4 vdd trim4 1k
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p

* Skip the plain Newton start: from all-zero guesses it can put the
* res_xhigh_po network on a false solution, far outside the rails.
.option noopiter

.control
save v(vref) v(xdut.va)
tran 20n 490u
meas tran vref_run avg v(vref) from=145u to=150u
meas tran vref_off avg v(vref) from=305u to=330u
meas tran va_off avg v(xdut.va) from=305u to=330u
meas tran vref_in_brownout max v(vref) from=350u to=360u
meas tran vref_brown avg v(vref) from=485u to=490u
meas tran va_brown avg v(xdut.va) from=485u to=490u

* print figures only once the core has started in the first place
if (vref_run > 1.1)
  let vref_after_off_v = vref_off
  let vref_after_brownout_v = vref_brown
  print vref_after_off_v vref_after_brownout_v va_off va_brown
else
  echo "core not started after the first ramp: VREF $&vref_run V"
end
.endc

.end
