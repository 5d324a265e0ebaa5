* ctdsm loop with ideal amplifiers, an ideal sampled comparator and an ideal nrz dac
vvcm vcm 0 {vcm}
bin in 0 v = {vcm} + {amplitude} * sin({omega} * time + {phase})
{loop}
* the comparator reads v2 at analog time points only; the corners of this source put one on every sampling instant
vstrobe strobe 0 pulse(0 1 0 {quarter} {quarter} {quarter} {period})
rstrobe strobe 0 1k
* the clocks come from a file, since a bridge from an analog clock switches at whatever time point follows the edge
aclock [sample retime] clocks
.model clocks d_source(input_file="clock.txt")
acompare [%vd(v2 vcm)] [above] comparator
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
* decision 0 is high, as v2 = vcm at the first sample; the retimed bit is unknown, and the dac off, until alpha
asample above sample NULL NULL decision NULL sampler
.model sampler d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
aretime decision retime NULL NULL retimed NULL retimer
.model retimer d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=2)
adac [retimed] [bit] level
.model level dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)
* dac1 sinks from vg1, dac2 sources into vg2
gdac1 vg1 sense1 bit 0 {first}
vsense1 sense1 vcm 0
gdac2 vcm vg2 bit 0 {second}
.control
save i(vsense1)
tran {step} {stop} {start} {step} uic
wrdata current.txt i(vsense1)
.endc
.end
