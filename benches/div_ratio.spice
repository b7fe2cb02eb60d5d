husreg_div ratio testbench
* ============================================================================
* div_ratio.spice    divider ratio error under the amplifier inputs
* ============================================================================

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vout   vout   0      1.400

* ---------------------------------------------------------------- loads on VFB
* VFB drives the INN device of the correction amplifier and the INP device of
* the error amplifier. Each load is a kit device of the same type and size,
* fed its share of its tail current in regulation at 20 mA, with its drain
* held at the voltage of the node that it drives there.
icatail   vin      catail   1u
vcadrain  cadrain  0        0.22
xcainn    cadrain  vfb  catail  catail  sky130_fd_pr__pfet_01v8_lvt L=4 W=50 nf=5
+ ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

ieatail   vin      eatail   19u
veadrain  eadrain  0        0.74
xeainp    eadrain  vfb  eatail  eatail  sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- divider
xdut   vout vfb 0  husreg_div

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout) v(vfb)
op
let ratio_error_pct = 100*(v(vfb)/v(vout) - 0.5)/0.5
print ratio_error_pct
.endc
.end
