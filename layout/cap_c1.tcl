# C1 array
# cap_c2's array with four inner sites as dummies, symmetric about the middle
# column, so that both arrays keep the same outline and ring of dummies.
set cell cap_c1
set dummies {{2 3} {2 4} {2 5} {3 4}}
source [file join [file dirname [info script]] cap_c2.tcl]
