* pr_core
.subckt pr_core vdd vss o1p o1n o2p o2n o3p o3n o4p o4n vtail vtail3 vload vload3 vcmb vcmref rng rngb
* Stage 1 takes stage 4's outputs swapped. This crossover is the ring's one inversion.
Xs1 vdd vss o4n o4p o1p o1n vtail vtail3 vload vload3 vcmb vcmref rng rngb pr_stage
Xs2 vdd vss o1p o1n o2p o2n vtail vtail3 vload vload3 vcmb vcmref rng rngb pr_stage
Xs3 vdd vss o2p o2n o3p o3n vtail vtail3 vload vload3 vcmb vcmref rng rngb pr_stage
Xs4 vdd vss o3p o3n o4p o4n vtail vtail3 vload vload3 vcmb vcmref rng rngb pr_stage
.ends pr_core
