mod_sine: whole modulator with a -6 dBFS sine, 32 warm-up and 4096 recorded cycles

* supply ramp and references through the bench impedance
vsupply vdd 0 pwl(0 0 1u {vdd})
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
crefp vrefp 0 10n
crefn vrefn 0 10n

* clock held low until 3 us
vclk clk_src 0 pulse(0 {vdd} 3u 1n 1n 30.25n 62.5n)
rclk clk_src clk 50

* 0.4 V peak differential on bin 10 of 4096 decisions, 39.0625 kHz
vinp inp_src 0 sin(0.8 0.2 39062.5 3u)
vinn inn_src 0 sin(0.8 -0.2 39062.5 3u)
rinp inp_src inp 500
rinn inn_src inn 500

xdut vdd 0 clk inp inn vrefp vrefn dout sdm
cdout dout 0 50f

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sdm.spice

.control
set num_threads=1
save v(dout)
tran 1n 261.05u
rusage all
wrdata dout.txt v(dout)
quit 0
.endc
.end
