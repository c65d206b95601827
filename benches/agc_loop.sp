* AGC loop parts

* beat tone with amplitude steps
* Keep the defaults of t1, t2, t3 and target in every instance, because
* benches/post_agc_tran.py and benches/agc_compare.py read them from this file.
* Peak differential amplitude a0, +20 dB at t1, back to a0 at t2, +30 dB at t3.  a0 is
* 180 uV, so the settled gain is 40.9 dB at a0, 20.9 dB at +20 dB and 10.9 dB at +30 dB,
* inside the 9.7 to 42.75 dB that ff_hot reaches.  Each edge ramps the amplitude over
* tedge while the carrier runs on, so the phase never jumps.
.subckt agc_source VINP_SRC VINN_SRC VDD VSS a0=180u f0=1meg cm=0.9 t1=40u t2=140u t3=240u
+ tedge=1u
venv env VSS pwl(0 {a0} {t1} {a0} {t1+tedge} {10*a0} {t2} {10*a0} {t2+tedge} {a0}
+ {t3} {a0} {t3+tedge} {a0*31.6228})
bp VINP_SRC VSS v = {cm} + 0.5*v(env,VSS)*sin({2*pi*f0}*time)
bn VINN_SRC VSS v = {cm} - 0.5*v(env,VSS)*sin({2*pi*f0}*time)
.ends agc_source

* detector, log error and limited integrator
* kint is the integrator's rate in V/s per neper of error.  Against the gain law's 35 to
* 42 dB/V (4.0 to 4.8 Np/V) at tt it sets the crossover at 7e4 to 9e4 rad/s.  The loop
* lags by the detector pole (taud) plus the control path's own response, which is about
* 3 us near VCTRL 0.4 V, so the crossover sits near a third of 1/(taud + 3 us) and the
* loop is close to critically damped.  The rectified tone's 2 MHz ripple leaves +-10 %
* on the detector and moves VCTRL by about 0.15 mV.
.subckt agc_loop OUTP OUTN VCTRL_SRC VDD VSS target=20m taud=0.5u kint=18k vfloor=1u
+ gclamp=1
* rectify the differential output, one pole
brect rect VSS v = abs(v(OUTP,OUTN))
rdet rect det 100k
cdet det VSS {taud/100k}

* integrate ln(target/level) on cint
* The level is the mean of the rectified tone scaled by pi/2, the peak of a sine.
bint VSS vint i = {1n*kint}*ln({target}/max({pi/2}*v(det,VSS), {vfloor}))
cint vint VSS 1n
rleak vint VSS 1g

* hold vint within 0 V .. VDD
* Clamp with min and max: ngspice's limit() is a statistical function, not a clamp.
bclamp vint VSS i = {gclamp}*(v(vint,VSS) - min(max(v(vint,VSS), 0), v(VDD,VSS)))
bout VCTRL_SRC VSS v = min(max(v(vint,VSS), 0), v(VDD,VSS))
.ends agc_loop
