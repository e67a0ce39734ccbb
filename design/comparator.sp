comparator decisions and speed
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
.param vdiff=2m vcm=0.6
Vclk clks 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clks clk 50
Vpd pd 0 0
Vcm cm 0 {vcm}
Vp inp_s cm pwl(0 {vdiff} 20n {vdiff} 20.1n {-vdiff})
Rp inp_s inp 2k
Cp inp 0 1p
Rn cm inn 2k
Cn inn 0 1p
X1 inp inn clk pd out vdd 0 comparator
Xload out vss_dummy vdd 0 inv_load
Vdmy vss_dummy 0 0
.subckt inv_load a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
.control
tran 5p 40n
print v(x1.ck)[100] 
meas tran out_high avg v(out) from=14n to=16n
meas tran out_low avg v(out) from=30n to=32n
meas tran t_fall when v(clk)=0.6 fall=3
meas tran t_out when v(out)=0.6 cross=1
let delay_ps = (t_out - t_fall)*1e12
print out_high out_low delay_ps
.endc
.end
