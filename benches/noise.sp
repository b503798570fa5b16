* noise: output noise in normal mode
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* the psrr deck's nodesets, which steer res_xhigh_po away from its false operating points
.nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68
.nodeset v(xdut.xcore.ma)={vdd - 0.06} v(xdut.xcore.mb)={vdd - 0.06} v(xdut.xcore.mo)={vdd - 0.06} v(xdut.xcore.mn)={vdd - 0.06} v(xdut.xcore.mc)={vdd - 0.06} v(xdut.xamp.nd_mid)={vdd - 0.06} v(xdut.xamp.vg_mid)={vdd - 0.06}
.nodeset v(xdut.vg)={vdd - 0.7} v(xdut.vc)=0.3 v(xdut.vnb)=0.5 v(xdut.xstartup.kick)=0 v(xdut.xstartup.det)=0 v(xdut.xstartup.sw)={vdd}

* supply, mode pins in normal mode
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

* ngspice refuses .noise under KLU, which the configuration sets for every deck, so this deck
* alone goes back to the sparse solver
.options sparse

.control
set num_threads=1
* operating point checked and, when off, solved again from a transient, as in the psrr deck
setplot const
let attempt = 0
let outside = 0
* gmin stepping first and no source stepping, as in the psrr deck
optran 0 1 0 100n 10u 0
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

  * spectrum
  noise v(vref) vsupply dec 20 0.1 1meg
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt onoise_spectrum

  * bands, each integrated by the noise analysis over its own sweep
  noise v(vref) vsupply dec 20 0.1 10
  let noise_lf_uv = noise4.onoise_total * 1e6
  echo "noise_lf_uv = $&noise_lf_uv"
  noise v(vref) vsupply dec 20 10 100k
  let noise_band_uv = noise6.onoise_total * 1e6
  echo "noise_band_uv = $&noise_band_uv"

  * spot
  noise v(vref) vsupply lin 1 1k 1k
  let noise_1k_nv = noise7.onoise_spectrum * 1e9
  echo "noise_1k_nv = $&noise_1k_nv"
end
.endc
.end
