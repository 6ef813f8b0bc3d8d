* The cells of bench soa
.subckt pair vcc in out vss
XQ1 vcc in tail vss npn13G2 nx=4
XP1 out in vcc vcc sg13_hv_pmos w={2 * 1u} l=1u
XR1 tail vss vss rppd w=1u l=1u m=1 b=0
XC1 out vss cap_cmim w=10u l=10u
.ends pair
