* run at tt, 2.5 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.param vdd=2.5
.include static_soa_cells.spice
vcc vcc 0 {vdd}
vin in 0 1.7
bbias bias 0 v={vdd * 0.36} ; behavioural source
xpair vcc in out 0 pair
xsink out bias 0 0 sg13_hv_nmos w=10u l=1u
+ m=2
XQ2 vcc in out2 0 npn13G2 Nx=4
rload out2 0 1k
.control
dc vin 0 1 1
wrdata static_points.txt all
.endc
.end
