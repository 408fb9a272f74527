* pr_core: the ring of four pr_stage with one crossover (pennon-ring); the drawn block
* Each stage gives 45 degrees at w0 = 1/(R*C); the crossover (stage 4's outputs into stage 1's
* inputs swapped) is the loop's one inversion, so k >= sec(pi/4) = 1.414 sustains oscillation.
.subckt pr_core vdd vss o1p o1n o2p o2n o3p o3n o4p o4n vtail vload vcmb vcmref
Xs1 vdd vss o4n o4p o1p o1n vtail vload vcmb vcmref pr_stage
Xs2 vdd vss o1p o1n o2p o2n vtail vload vcmb vcmref pr_stage
Xs3 vdd vss o2p o2n o3p o3n vtail vload vcmb vcmref pr_stage
Xs4 vdd vss o3p o3n o4p o4n vtail vload vcmb vcmref pr_stage
.ends pr_core
