.subckt ldo_decap VOUT VSS
* Four 7.6 pF sections, each with a 33 ohm rppd, give about 30 pF behind 8 ohm. That series
* resistance is near sqrt(2 nH / 30 pF), so the bank damps the off-chip lead instead of ringing with it.
xc0 VOUT mid0 cap_cmim w=71u l=71u   ; 5041 um2 at 1.5 fF/um2
xr0 mid0 VSS VSS rppd w=10u l=1u     ; 0.1 square plus heads, 33 ohm at typical
xc1 VOUT mid1 cap_cmim w=71u l=71u
xr1 mid1 VSS VSS rppd w=10u l=1u
xc2 VOUT mid2 cap_cmim w=71u l=71u
xr2 mid2 VSS VSS rppd w=10u l=1u
xc3 VOUT mid3 cap_cmim w=71u l=71u
xr3 mid3 VSS VSS rppd w=10u l=1u
.ends ldo_decap
