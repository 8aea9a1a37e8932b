* Matrim PSRR bench: VDD to VREF at 10 kHz, code 16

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
ac dec 10 100 1meg
let gain_db = db(v(vref))
meas ac gain_10k find gain_db at=10k

* print figures only once the core has started
if (op1.vref_op > 1.1) & (op1.vref_op < 1.3) & (op1.va_op > 0.5)
  let psrr_10k_db = -gain_10k
  print psrr_10k_db
else
  echo "core not started: VREF $&op1.vref_op V"
end
.endc

.end
