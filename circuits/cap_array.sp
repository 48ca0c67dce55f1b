* Common-centroid MIM array, CM:CO = 12:4 units of 0.5 pF
.subckt cap_array t b s d vss

* metering capacitor CM, S to vss
* 18.2 um square gives 0.5 pF per unit
XCM1 s vss cap_cmim w=18.2u l=18.2u
XCM2 s vss cap_cmim w=18.2u l=18.2u
XCM3 s vss cap_cmim w=18.2u l=18.2u
XCM4 s vss cap_cmim w=18.2u l=18.2u
XCM5 s vss cap_cmim w=18.2u l=18.2u
XCM6 s vss cap_cmim w=18.2u l=18.2u
XCM7 s vss cap_cmim w=18.2u l=18.2u
XCM8 s vss cap_cmim w=18.2u l=18.2u
XCM9 s vss cap_cmim w=18.2u l=18.2u
XCM10 s vss cap_cmim w=18.2u l=18.2u
XCM11 s vss cap_cmim w=18.2u l=18.2u

* levelling drain unit of CM, bottom plate on the shared drain ramp
XCM12 s d cap_cmim w=18.2u l=18.2u

* sampling capacitor CO, top plate on T
XCO1 t b cap_cmim w=18.2u l=18.2u
XCO2 t b cap_cmim w=18.2u l=18.2u
XCO3 t b cap_cmim w=18.2u l=18.2u
XCO4 t b cap_cmim w=18.2u l=18.2u
.ends cap_array
