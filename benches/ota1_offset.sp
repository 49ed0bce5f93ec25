first OTA, offset referred to the modulator input

* the OTA is an inverting amplifier of gain 4 between its summing nodes sp and sn, and each output
* drives r12 into a node held at the common mode, as the second integrator's input does.
* the voltage left between the summing nodes is the OTA's offset, and the modulator's loop nulls the
* mean current through rin, the four DAC taps and rg, so its input sees that offset times
* 1 + rin/(rdac/4) + rin/rg

.include ../spice/loop.spice
.param noise_gain={1 + 4*rin/rdac + rin/rg}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ib 20u
vcommon vcm 0 0.6
vsource src 0 0.6
vsum sum 0 0.6
vgain gain 0 {noise_gain}

xrinp src sp 0 rppd w=1e-6 l={rin_l} m=1 b=0
xrinn src sn 0 rppd w=1e-6 l={rin_l} m=1 b=0
xrfp outp sn 0 rppd w=1e-6 l={4*rin_l} m=1 b=0
xrfn outn sp 0 rppd w=1e-6 l={4*rin_l} m=1 b=0
xdut vdd vss ib vcm sp sn outp outn ota1
xr12p outp sum 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr12n outn sum 0 rppd w=1e-6 l={r12_l} m=1 b=0

* plain Newton loses this OTA from a cold start and gmin stepping can land on the state with both
* outputs at ground, so the operating point starts near the balanced one, with the pmos nodes following vdd
.nodeset v(outp)=0.59 v(outn)=0.59 v(sp)=0.6 v(sn)=0.6 v(xdut.sense)=0.59
+ v(xdut.o1p)={vdd-0.45} v(xdut.o1n)={vdd-0.45} v(xdut.zp)={vdd-0.45} v(xdut.zn)={vdd-0.45}
+ v(xdut.pb)={vdd-0.57} v(xdut.cmc)={vdd-0.6} v(xdut.cmd)={vdd-0.6} v(xdut.vc)=0.81 v(xdut.vcs)=0.42
+ v(xdut.tail)=0.27 v(xdut.ap)=0.42 v(xdut.an)=0.42 v(xdut.ctail)=0.25 v(ib)=0.43

.control
set num_threads=1
op
let offset_mv = 1000*(v(sn)-v(sp))
let output_cm = (v(outp)+v(outn))/2
let offset_pct = 100*(v(sn)-v(sp))*v(gain)
print offset_mv output_cm offset_pct
.endc
.end
