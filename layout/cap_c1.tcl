# C1 array
# cap_c2's array with six inner sites as dummies, a block in the middle of the
# array, so that both arrays keep the same outline and ring of dummies.
set cell cap_c1
set dummies {{2 3} {2 4} {2 5} {3 3} {3 4} {3 5}}
source [file join [file dirname [info script]] cap_c2.tcl]
