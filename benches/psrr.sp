* psrr: supply rejection of the output
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* res_xhigh_po can give a false operating point far from the working one, so a nodeset near the
* working point steers it; the startup and function benches show that power-up reaches that point.
.nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68
* the stacks' mid nodes, the mirror gates and the released start-up, as in the drift deck; without
* them a Newton step of some mismatch samples at ss, 1.98 V, -20 C strayed far enough to overflow
* res_xhigh_po's model
.nodeset v(xdut.xcore.ma)={vdd - 0.06} v(xdut.xcore.mb)={vdd - 0.06} v(xdut.xcore.mo)={vdd - 0.06} v(xdut.xcore.mn)={vdd - 0.06} v(xdut.xcore.mc)={vdd - 0.06} v(xdut.xamp.nd_mid)={vdd - 0.06} v(xdut.xamp.vg_mid)={vdd - 0.06}
.nodeset v(xdut.vg)={vdd - 0.7} v(xdut.vc)=0.3 v(xdut.vnb)=0.5 v(xdut.xstartup.kick)=0 v(xdut.xstartup.det)=0 v(xdut.xstartup.sw)={vdd}

* supply with the AC stimulus, mode pins in normal mode
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 0
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

* loads
cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

.control
set num_threads=1
* a point off the working point is solved again from a power-up transient (optran with no other
* method), which the ac analysis then keeps: a net outside the rails marks a false solution of
* res_xhigh_po, va apart from vb a loop out of regulation, and vref more than 0.2 V from 0.6 V the
* core's second stable state (va = vb with the pnps off); a point still off prints no figure
* the point starts with gmin stepping and leaves source stepping out, as in the drift deck: where
* gmin stepping failed at sf, 1.4 V, -20 C, one mismatch sample's source stepping overflowed
* res_xhigh_po's model, an error that voids the run
optran 0 1 0 100n 10u 0
setplot const
let attempt = 0
let outside = 0
repeat 2
  if const.attempt eq 1
    echo "operating point off the working point, solved again from a transient"
    optran 0 0 0 0.2u 150u 0
  end
  op
  let rail = v(vdd) / 2
  let const.outside = (abs(v(xdut.va) - rail) gt rail) + (abs(v(xdut.vb) - rail) gt rail) + (abs(v(xdut.vg) - rail) gt rail) + (abs(v(xdut.vc) - rail) gt rail) + (abs(v(vref) - rail) gt rail) + (abs(v(xdut.xstartup.sense) - rail) gt rail) + (abs(v(xdut.va) - v(xdut.vb)) gt 50e-3) + (abs(v(vref) - 0.6) gt 0.2)
  if const.outside eq 0
    break
  end
  let const.attempt = const.attempt + 1
end
if const.outside gt 0
  echo "operating point off the working point after the transient; no figure"
else
  let vref_dc_v = v(vref)
  echo "vref_dc_v = $&vref_dc_v"
  set wr_singlescale
  set wr_vecnames
  ac dec 20 10 10meg
  wrdata psrr.txt v(vref)
  meas ac gain_1k_db find vdb(vref) at=1k
  let psrr_1k_db = -gain_1k_db
  echo "psrr_1k_db = $&psrr_1k_db"
end
.endc
.end
