* Matrim bandgap reference

.subckt matrim VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xpower VDD VSS PD PDB VDDI VREF power
xbias VDDI VSS PD PDB NBIAS PBIAS bias
xamp VDDI VSS NBIAS TAP VA START LIFTB WAKE VREF erramp
xcore VREF VA STOP SBOT VSS core
xladder VDDI VSS STOP SBOT TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ladder
xstart VDDI VSS PD NBIAS PBIAS VA VREF TAP START LIFTB WAKE corestart
.ends matrim
