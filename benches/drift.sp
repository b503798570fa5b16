* drift: output against temperature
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

* Every point of the sweep is a fresh operating point, and res_xhigh_po can give a false one far
* from the working point, so the nodesets steer each point and the control block checks it.
.nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68
* the stacks' mid nodes, the mirror gates and the released start-ups, as in the model bench; without
* them a Newton step of some points strayed far enough to overflow res_xhigh_po's model
.nodeset v(xdut.xcore.ma)={vdd - 0.06} v(xdut.xcore.mb)={vdd - 0.06} v(xdut.xcore.mo)={vdd - 0.06} v(xdut.xcore.mn)={vdd - 0.06} v(xdut.xcore.mc)={vdd - 0.06} v(xdut.xamp.nd_mid)={vdd - 0.06} v(xdut.xamp.vg_mid)={vdd - 0.06}
.nodeset v(xdut.vg)={vdd - 0.7} v(xdut.vc)=0.3 v(xdut.vnb)=0.5 v(xdut.xstartup.kick)=0 v(xdut.xstartup.det)=0 v(xdut.xstartup.sw)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let sweep_temp = vector(26) * 5 - 20
let sweep_temp[10] = 27
let point = 11
while point < 26
  let sweep_temp[point] = point * 5 - 25
  let point = point + 1
end
let sweep_vref = vector(26) * 0
let point = 0
let retried = 0
let failed = 0
let rail = 0
let vref_27_v = 0
let attempt = 0
* every point starts with gmin stepping and leaves source stepping out: Newton alone settles no
* point of the macro, and both its first steps and source stepping overflowed res_xhigh_po's model
* at some points, an error that voids the run
optran 0 1 0 100n 10u 0
while point < 26
  let temp_c = sweep_temp[point]
  option temp = $&temp_c
  let attempt = 0

  * a point off the working point is solved again from a power-up transient (optran with no
  * other method), and the default optran is restored after it: a net outside the rails marks a
  * false solution of res_xhigh_po, va apart from vb a loop out of regulation, and vref more than
  * 0.2 V from 0.6 V the core's second stable state (va = vb with the pnps off)
  repeat 2
    if const.attempt eq 1
      echo "point at $&const.temp_c C off the working point, solved again from a transient"
      let const.retried = const.retried + 1
      optran 0 0 0 0.2u 150u 0
    end
    op
    optran 0 1 0 100n 10u 0
    let const.rail = v(vdd) / 2
    let outside = (abs(v(xdut.va) - const.rail) gt const.rail) + (abs(v(xdut.vb) - const.rail) gt const.rail) + (abs(v(xdut.vg) - const.rail) gt const.rail) + (abs(v(xdut.vc) - const.rail) gt const.rail) + (abs(v(vref) - const.rail) gt const.rail) + (abs(v(xdut.xstartup.sense) - const.rail) gt const.rail) + (abs(v(xdut.va) - v(xdut.vb)) gt 50e-3) + (abs(v(vref) - 0.6) gt 0.2)
    if outside eq 0
      break
    end
    let const.attempt = const.attempt + 1
  end
  if outside gt 0
    echo "point at $&const.temp_c C off the working point after the transient"
    let const.failed = const.failed + 1
  else
    let const.sweep_vref[const.point] = v(vref)
  end
  if const.temp_c eq 27
    let const.vref_27_v = v(vref)
  end
  setplot const
  let point = point + 1
end

* no table is written unless every point is the working one, so the post fails
setplot new
let temperature = const.sweep_temp
let vref = const.sweep_vref
setscale temperature
if const.failed eq 0
  wrdata drift.txt vref
end
let vref_27_v = const.vref_27_v
let retried_points = const.retried
echo "vref_27_v = $&vref_27_v"
echo "retried_points = $&retried_points"
.endc
.end
