* Test input of views.test: A carries 1.0 fF in all, Y 0.6 fF.
.subckt two A Y VSS
C0 A VSS 0.4f
C1 A Y 0.6f
.ends
