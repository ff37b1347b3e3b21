* ==============================================================================
* core.spice  filter, follower pair and comparator
* ==============================================================================

.subckt core ENV VB CMP PBIAS NBIAS VDD VSS

xhpf       ENV A VB VDD VSS                     hpf
xfollower  A VB INP INN PBIAS VDD VSS           follower_pair
xcomp      INP INN CMP NBIAS VDD VSS            comparator

.ends core
