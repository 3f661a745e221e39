* Behavioural div2 and div69, for loop settling runs only

* tdel is the ck to out delay at half swing. The default is delay_ps of the divider
* bench at tt (119.8 ps). At another corner it takes the bench figure for that corner.
* The two MOS capacitors stand in for the clocked gates of div2.
.subckt divbeh ck out vdd vss params: n=18 tdel=120p tedge=15p
Nck1 vdd ck vdd vdd pmos_lvt l=20n nfin=4
Nck2 vss ck vss vss nmos_lvt l=20n nfin=4
abridge_in [ck] [ck_logic] ck_sense
acount ck_logic out_logic count
abridge_out [out_logic] [out] out_drive

* XSPICE delays default to 1 ns, so every one is set here
.model ck_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model count d_fdiv(div_factor={n} high_cycles={floor(n/2)} rise_delay={tdel-1e-12-tedge/2} fall_delay={tdel-1e-12-tedge/2})
.model out_drive dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
.ends divbeh
