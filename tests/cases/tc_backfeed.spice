* tc_backfeed    pushes 1 fA into VDD
.subckt tc_backfeed VDD VSS
I1 VSS VDD 1f
.ends tc_backfeed
