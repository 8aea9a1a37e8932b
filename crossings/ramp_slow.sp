* Matrim slow supply ramp: VDD from 0 V over 10 ms with PD low

.include ../spice/matrim.spice

.param vdd=1.8
VDD vdd 0 pwl(0 0 10m {vdd})
VPD pd 0 0
VT4 t4_drive 0 pwl(0 0 10m {vdd})
RT4 t4_drive trim4 1k
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p

.option noopiter

.control
save v(vref) v(xdut.va)
tran 1u 10.05m
meas tran vref_end avg v(vref) from=10.03m to=10.05m
meas tran va_end avg v(xdut.va) from=10.03m to=10.05m
if (va_end > 0.5)
  let vref_v = vref_end
  print vref_v
else
  echo "core not started after the ramp: VREF $&vref_end V, VA $&va_end V"
end
.endc

.end
