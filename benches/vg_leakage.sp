* vg_leakage: net leakage onto the mirror gates from the blocks' off devices (the row runs it at 100 C)
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 0
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

* loads
cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

* fixture: copies of the core and the start-up, disabled, with their vg and vc held at the
* macro's own; the current in vgate is what their off devices put onto the gate net
vfixture fixture_vdd 0 dc {vdd}
egate gate_copy 0 xdut.vg 0 1
ecascode cascode_copy 0 xdut.vc 0 1
vgate gate_copy fixture_vg dc 0
xcore_copy fixture_vdd 0 fixture_vg fixture_vc fixture_va fixture_vb fixture_vref fixture_vnb 0 fixture_vdd bandgap_core
xstartup_copy fixture_vdd 0 fixture_vg cascode_copy 0 fixture_vdd bandgap_startup
cfixture fixture_vref 0 2p

* the same nodesets as the drift deck: res_xhigh_po can give a false point far from the working one
.nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68 v(fixture_vref)=0.6 v(fixture_va)=0.65 v(fixture_vb)=0.65 v(xstartup_copy.sense)=0.68
.nodeset v(xdut.xcore.ma)={vdd - 0.06} v(xdut.xcore.mb)={vdd - 0.06} v(xdut.xcore.mo)={vdd - 0.06} v(xdut.xcore.mn)={vdd - 0.06} v(xdut.xcore.mc)={vdd - 0.06} v(xdut.xamp.nd_mid)={vdd - 0.06} v(xdut.xamp.vg_mid)={vdd - 0.06}
.nodeset v(xdut.vg)={vdd - 0.7} v(xdut.vc)=0.3 v(xdut.vnb)=0.5 v(xdut.xstartup.kick)=0 v(xdut.xstartup.det)=0 v(xdut.xstartup.sw)={vdd} v(xstartup_copy.kick)=0 v(xstartup_copy.det)=0 v(xstartup_copy.sw)={vdd}

.control
set num_threads=1
* a point off the working point is solved again from a power-up transient, as in the drift deck;
* a point still off prints no figure, so the row fails
setplot const
let attempt = 0
let outside = 1
* gmin stepping first and no source stepping, as in the drift deck
optran 0 1 0 100n 10u 0
repeat 2
  if const.attempt eq 1
    echo "point off the working point, solved again from a transient"
    optran 0 0 0 0.2u 150u 0
  end
  op
  optran 0 1 0 100n 10u 0
  let rail = v(vdd) / 2
  let const.outside = (abs(v(xdut.va) - rail) gt rail) + (abs(v(xdut.vb) - rail) gt rail) + (abs(v(xdut.vg) - rail) gt rail) + (abs(v(xdut.vc) - rail) gt rail) + (abs(v(vref) - rail) gt rail) + (abs(v(fixture_va) - rail) gt rail) + (abs(v(fixture_vb) - rail) gt rail) + (abs(v(fixture_vref) - rail) gt rail) + (abs(v(xdut.xstartup.sense) - rail) gt rail) + (abs(v(xstartup_copy.sense) - rail) gt rail) + (abs(v(xdut.va) - v(xdut.vb)) gt 50e-3) + (abs(v(vref) - 0.6) gt 0.2)
  if const.outside eq 0
    break
  end
  let const.attempt = const.attempt + 1
end
if const.outside eq 0
  let vg_leak_na = abs(1e9 * i(vgate))
  echo "vg_leak_na = $&vg_leak_na"
else
  echo "the point is off the working point after the transient"
end
.endc
.end
