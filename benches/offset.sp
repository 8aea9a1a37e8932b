* Error amplifier alone: input offset in a unity-gain follower

.param vdd=1.8
VDDI vddi 0 {vdd}

* NBIAS from a kit diode at the bias cell's 1 uA unit
IN vddi nbias 1u
XDN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VA level on the positive input, output fed back to the tap input
* START low, LIFTB and WAKE high, as in normal running
VINP inp 0 0.72
xamp vddi 0 nbias vref inp 0 vddi vddi vref erramp

* core branches and the 10 pF load
RLOAD vref 0 120k
CLOAD vref 0 10p

.control
op
let vos_mv = (v(vref) - v(inp)) * 1e3
print vos_mv
.endc

.end
