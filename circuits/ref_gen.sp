* Diode-connected threshold-compensating reference and clamp of B
.subckt ref_gen b vb kc kh_f_b kb vdd vss

* reference PMOS, well at its source
* same size as TM2 so thresholds and metering lags cancel
XTMR m m vb vb sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* per-column clamp release
* opens with the fine hold, the last of a table-mode conversion, so that B stays clamped while
* either branch meters; in the staircase mode kh_f fires with kh
* 1 um at minimum length, so its drop at the clamp's sub-uA current is negligible
XTBH n kh_f_b m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp switch at B
* NMOS because B0 sits only 0.1 to 0.4 V above ground; sized as TBH
XTBR b kc n vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* B to ground before each clamp
* TR, not this switch, sets how fast CO settles
XTB b kb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref_gen
