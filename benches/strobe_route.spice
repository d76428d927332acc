* Strobe route: the SoC's wire from an obuf to the DDR PHY's receivers
* 100 Ohm and 250 fF in all (architecture), in ten RC sections of 10 Ohm and 25 fF; ideal R and C,
* as it is the SoC's wire and not a block of Foyl.
.subckt strobe_route near far vss
R1  near n1  10
C1  n1   vss 25f
R2  n1   n2  10
C2  n2   vss 25f
R3  n2   n3  10
C3  n3   vss 25f
R4  n3   n4  10
C4  n4   vss 25f
R5  n4   n5  10
C5  n5   vss 25f
R6  n5   n6  10
C6  n6   vss 25f
R7  n6   n7  10
C7  n7   vss 25f
R8  n7   n8  10
C8  n8   vss 25f
R9  n8   n9  10
C9  n9   vss 25f
R10 n9   far 10
C10 far  vss 25f
* receivers at the far end
Crx far  vss 100f
.ends strobe_route
