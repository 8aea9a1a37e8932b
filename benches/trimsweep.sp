* Matrim trim sweep: VREF at every code, stepped in one transient

.include ../spice/matrim.spice

.param vdd=1.8
.param hold=2u
.param first=4u
VDD vdd 0 {vdd}
VPD pd_drive 0 pulse({vdd} 0 0.5u 1n 1n 1 2)
RPD pd_drive pd 1k
xdut vdd 0 pd trim4 trim3 trim2 trim1 trim0 vref matrim
CLOAD vref 0 10p

* count the code up once every hold time, bit b a square wave of period 2^(b+1) holds
VT0 t0_drive 0 pulse(0 {vdd} {first + hold} 1n 1n {hold - 1n} {2 * hold})
VT1 t1_drive 0 pulse(0 {vdd} {first + 2 * hold} 1n 1n {2 * hold - 1n} {4 * hold})
VT2 t2_drive 0 pulse(0 {vdd} {first + 4 * hold} 1n 1n {4 * hold - 1n} {8 * hold})
VT3 t3_drive 0 pulse(0 {vdd} {first + 8 * hold} 1n 1n {8 * hold - 1n} {16 * hold})
VT4 t4_drive 0 pulse(0 {vdd} {first + 16 * hold} 1n 1n {16 * hold - 1n} {32 * hold})
RT0 t0_drive trim0 1k
RT1 t1_drive trim1 1k
RT2 t2_drive trim2 1k
RT3 t3_drive trim3 1k
RT4 t4_drive trim4 1k

* Skip the plain Newton start: from all-zero guesses it can put the
* res_xhigh_po network on a false solution, far outside the rails.
.option noopiter

.control
save v(vref) v(xdut.va)
tran 5n 68u
let vref_code = vector(32)
let va_code = vector(32)

* sample each code at the end of its hold
let code = 0
while code < 32
  let sample = 4u + (code + 1) * 2u - 50n
  meas tran vref_now find v(vref) at=$&sample
  meas tran va_now find v(xdut.va) at=$&sample
  let vref_code[code] = vref_now
  let va_code[code] = va_now
  let code = code + 1
end
let low = vecmin(vref_code)
let high = vecmax(vref_code)
let va_low = vecmin(va_code)

* print figures only if every code started
if (low > 1.1) & (high < 1.3) & (va_low > 0.5)
  let steps = (vref_code[1,31] - vref_code[0,30]) * 1e3
  let range_down_mv = (vref_code[16] - vref_code[0]) * 1e3
  let range_up_mv = (vref_code[31] - vref_code[16]) * 1e3
  let step_max_mv = vecmax(steps)
  let step_min_mv = vecmin(steps)
  print range_down_mv range_up_mv step_max_mv step_min_mv

  * list every code for the trim prediction check
  let code = 0
  while code < 32
    let value = vref_code[code]
    echo "sweep_$&code = $&value"
    let code = code + 1
  end
else
  echo "core not started at some code: VREF from $&low to $&high V"
end
.endc

.end
