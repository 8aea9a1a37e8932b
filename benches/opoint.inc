* Operating-point aids

* Start from the running state, not the zero-current one
.nodeset v(vref)=1.2 v(xdut.va)=0.72 v(xdut.tap)=0.72

* Hold every node to ground by 1 Tohm: without it, Newton can land the
* res_xhigh_po ladder on a false solution with the tap below 0 V.
.option rshunt=1e12
