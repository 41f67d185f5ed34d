* resistor_array with three units for rc
.subckt resistor_array ra1 ra2 rb1 rb2 rc1 rc2 b
XA1 ra1 ra2 b rhigh w=1u l=5u m=1 b=0
XA2 ra1 ra2 b rhigh w=1u l=5u m=1 b=0
XB1 rb1 rb2 b rhigh w=1u l=5u m=1 b=0
XB2 rb1 rb2 b rhigh w=1u l=5u m=1 b=0
XC1 rc1 rc2 b rhigh w=1u l=5u m=1 b=0
XC2 rc1 rc2 b rhigh w=1u l=5u m=1 b=0
XC3 rc1 rc2 b rhigh w=1u l=5u m=1 b=0
XD1 b b b rhigh w=1u l=5u m=1 b=0
XD2 b b b rhigh w=1u l=5u m=1 b=0
.ends
