* Node admittance test: 0.25 pF at the node, 1 pF in series with 56 kohm to AC ground
* The bench's convention: a test current from ground into the node, Y = 1/v(node)
I1 0 node dc 0 ac 1
C1 node 0 0.25p
R1 node 0 1e9
RZ node cz 56k
CC cz 0 1p
.control
ac lin 3 100k 1meg
let y = 1/v(node)
wrdata node.dat y
.endc
.end
