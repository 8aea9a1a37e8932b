* Matrim noise bench: VREF noise density at code 16

.include ../spice/matrim.spice
.include opoint.inc

.param vdd=1.8
VDD vdd 0 dc {vdd} ac 1
VPD pd 0 0
VT4 trim4 0 {vdd}
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p

.control
op
let vref_op = v(vref)
let va_op = v(xdut.va)
noise v(vref) VDD dec 10 100 100k
setplot noise1
* dec 10 from 100 Hz puts 1 kHz at point 10
let f_1k = frequency[10]
let density_1k = onoise_spectrum[10]

* print figures only once the core has started
if (op1.vref_op > 1.1) & (op1.vref_op < 1.3) & (op1.va_op > 0.5) & (abs(f_1k - 1000) < 1)
  let vn_1k_uv = density_1k * 1e6
  print vn_1k_uv
else
  echo "core not started: VREF $&op1.vref_op V"
end
.endc

.end
