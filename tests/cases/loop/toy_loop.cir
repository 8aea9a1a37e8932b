* Toy loop for the double-injection measurement
* The amplifier is a VCCS with output resistance and capacitance at x
* (second pole). The load at y is a 1k + 1k divider, low against the
* 10k amplifier side, so single voltage injection is wrong here. A unity
* buffer and an RC filter (dominant pole) take the divider back to the
* amplifier input.
*   T(s) = gm * k * Req / (1 + s Req Cout) / (1 + s Rfilt Cfilt)
*   Req = Rout || (Rtop + Rbottom), k = Rbottom / (Rtop + Rbottom)

Gamp 0 x 0 fb 0.1
Rout x 0 10k
Cout x 0 477p

Vinj y x dc 0 ac 1
Iinj 0 x dc 0 ac 0

Rtop y mid 1k
Rbottom mid 0 1k
Ebuf buf 0 mid 0 1
Rfilt buf fb 1k
Cfilt fb 0 159.15n

.control
set num_threads=1
let capacitors = vector(3)
let capacitors[0] = 477p
let capacitors[1] = 954p
let capacitors[2] = 238.5p
let run = 0
while run < 3
  alter cout = capacitors[run]
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 50 100 100meg
  wrdata voltage_run{$&run}.txt v(x) v(y) i(vinj)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 100 100meg
  wrdata current_run{$&run}.txt v(x) v(y) i(vinj)
  let run = run + 1
end
.endc
.end
