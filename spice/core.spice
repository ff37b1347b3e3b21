* ==============================================================================
* core.spice  filter, follower pair and comparator
* ==============================================================================

.subckt core ENV VB FMI PBIAS NBIAS VDD VSS

xhpf       ENV A VB VDD VSS                     hpf
xfollower  A VB INP INN PBIAS VDD VSS           follower_pair
xcomp      INP INN FMI NBIAS VDD VSS            comparator

.ends core
