* Matrim supply ramp bench: VDD from 0 V over 100 us with PD low

.include ../spice/matrim.spice

.param vdd=1.8
VDD vdd 0 pwl(0 0 100u {vdd})
VPD pd 0 0
VT4 t4_drive 0 pwl(0 0 100u {vdd})
RT4 t4_drive trim4 1k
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
tran 20n 130u
meas tran vref_end avg v(vref) from=125u to=130u
meas tran va_end avg v(xdut.va) from=125u to=130u

* print figures only once the core has started
if (va_end > 0.5)
  let vref_v = vref_end
  print vref_v
else
  echo "core not started after the ramp: VREF $&vref_end V, VA $&va_end V"
end
.endc

.end
