HUTIL development deck: the loop on behavioural blocks (not a sign-off bench)
* Cost: 5 s of wall time (4.2 CPU-seconds). ngspice -b benches/loop_behavioural.sp writes
* loop_behavioural.txt in the folder it runs in.

.param fref=250e6 nfrac=14.4 fvco0=7.2e9 kvf=0.4 vlock=0.35 vpre=0.32
.param icp=80u r1=3.3k c1=80p c2=2p r3=2k c3=0.5p

* oscillator: f_vco = fvco0 (1 + kvf (vctrl - vlock)); dev integrates f_vco - fvco0 in cycles
bdev 0 dev i = {fvco0*kvf}*(v(vctrl) - {vlock})
cdev dev 0 1
.ic v(dev)=0
* FB phase in cycles = fref t + dev / (2N); its square wave rises at each whole cycle
bfbs fbs 0 v = sin(2*pi*({fref}*time + v(dev)/(2*{nfrac})))
* OUT2 at f_vco/2 (for the frequency and spur read-outs): phase fvco0 t / 2 + dev / 2
bouts outs 0 v = sin(2*pi*({fvco0/2}*time + v(dev)/2))
* REF with a 200 ps phase error against the FB's start
vref refs 0 sin(0 1 {fref} 200p)

* tri-state PFD: two flip-flops with D = 1, reset together after 30 ps
aref [refs fbs] [refd fbd] adc1
.model adc1 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ahi hi pullup1
.model pullup1 d_pullup(load=0)
aup hi refd nset rstd up upn dff1
adn hi fbd nset rstd dn dnn dff1
.model dff1 d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=2e-12 fall_delay=2e-12)
alo nset pulldown1
.model pulldown1 d_pulldown(load=0)
arst [up dn] rstd and1
.model and1 d_and(rise_delay=30e-12 fall_delay=5e-12)
adac [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* charge pump and filter
bcp 0 cpout i = {icp}*(v(upa) - v(dna))
rr1 cpout n1 {r1}
cc1 n1 0 {c1}
cc2 cpout 0 {c2}
rr3 cpout vctrl {r3}
cc3 vctrl 0 {c3}
.ic v(n1)={vpre} v(cpout)={vpre} v(vctrl)={vpre}

.control
set num_threads=1
tran 2p 1.2u 0 2p uic
wrdata loop_behavioural.txt v(refs) v(fbs) v(outs) v(vctrl)
echo HUTIL_END
.endc
.end
