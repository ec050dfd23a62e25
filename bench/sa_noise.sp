Sense amplifier input-referred noise at the sampling instant
*==============================================================================
* sa_noise.sp    Input-referred noise of qs_sa from .noise
*==============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/cells/qs_sa.spice
.include ../build/cells/qs_dout.spice

.param vdd  = 1.2
.param dv   = 1m
.param vout = 1.2
.param vsae = 0
.temp 25

*------------------------------------------------------------------------------
* Supply and bitlines
*------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}

* The bitlines float on their capacitance at the decision, as in sa_offset.sp.
* The 100 kOhm only sets the level, so its own noise is turned off. For
* .noise it drops to 1 Ohm, so the noise is referred to the gates.
.param r_bl = 100k
Vbl    bl_src  0 {vdd}
Vin    blb_src bl_src dc {-dv} ac 1
Rbl    bl_src  bl  r={r_bl} noisy=0
Rblb   blb_src blb r={r_bl} noisy=0
Xcbl   bl   0 cparasitic c=28f
Xcblb  blb  0 cparasitic c=28f

*------------------------------------------------------------------------------
* Sense enable
*------------------------------------------------------------------------------
Vsae   sae_src 0 dc {vsae} pulse(0 {vdd} 0.5n 100p 100p 3n 10n)
Xsae   sae sae_src vdd 0 sg13g2_buf_4

*------------------------------------------------------------------------------
* Device and load
*------------------------------------------------------------------------------
Xsa    bl blb sae q_n qb_n vdd 0 qs_sa
Xdout  q_n qb_n vdd vdd rd dout vdd 0 qs_dout
Xcdout dout 0 cparasitic c=15f

* Output hold for the noise bias only. The hold resistors are open (1e15 Ohm)
* in the transient. For .noise they close, and the noise is read as the
* differential current that the input pair delivers into the held outputs,
* which is what the integration window accumulates. Holds and meters carry
* no noise.
.param r_hold = 1e15
Rq     q_n  q_hold  r={r_hold} noisy=0
Rqb    qb_n qb_hold r={r_hold} noisy=0
Vq     q_hold  0 {vout}
Vqb    qb_hold 0 {vout}
Hq     iq  0 Vq  1
Hqb    iqb 0 Vqb 1

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
option method=gear reltol=1e-4 noinit

* Flicker noise below 1 kHz is left out, because it drifts too slowly to be
* told apart from the offset that sa_offset.sp holds.
set f_low = 1e3

* Every analysis opens a new plot, so figures leave it in shell variables.
foreach supply 1.2 0.95
  alterparam vdd = $supply
  alterparam vout = $supply
  alterparam vsae = 0
  alterparam dv = 1m
  alterparam r_bl = 100k
  alterparam r_hold = 1e15
  reset

  * latch pmos threshold in the precharged state
  op
  let level = $supply - abs(@n.xsa.xpa.nsg13_lv_pmos[vth])
  set level = $&level

  * integration window, sae at half supply to the outputs' common mode at
  * the level where the latch pmos turns on; the input pair's bias is taken
  * at its middle
  tran 2p 2.5n
  let cm = (v(q_n) + v(qb_n)) / 2
  let half = $supply / 2
  meas tran t_sae when v(sae)=half rise=1
  meas tran t_regen when cm=$level fall=1
  let t_int = t_regen - t_sae
  let t_mid = t_sae + t_int / 2
  meas tran p_mid find v(xsa.p) at=t_mid
  meas tran tail_mid find v(xsa.tail) at=t_mid
  let bandwidth = 1 / (2 * t_int)
  let t_int_ps = 1e12 * t_int
  set t_int_ps = $&t_int_ps
  set bandwidth = $&bandwidth
  set p_mid = $&p_mid
  set tail_mid = $&tail_mid

  * Bias of the sampling instant: tail on, inputs at the precharge level.
  * In DC the latch nmos would pull the pair's drains down to the tail, so
  * the outputs are held high enough to put them back at their mid-window
  * level, found by bisection. The pair then carries the integration
  * current in saturation, as it does in the transient.
  alterparam dv = 0
  alterparam vsae = $supply
  alterparam r_bl = 1
  alterparam r_hold = 1e-3
  setplot const
  let low = $supply
  let high = $supply + 1
  let step = 0
  while step lt 14
    let middle = (low + high) / 2
    set hold_level = $&middle
    alterparam vout = $hold_level
    reset
    op
    let drain = v(xsa.p)
    set drain = $&drain
    setplot const
    if $drain lt $p_mid
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  let middle = (low + high) / 2
  set hold_level = $&middle
  alterparam vout = $hold_level
  reset
  op
  let gm_ms = 1e3 * (@n.xsa.xia1.nsg13_lv_nmos[gm] + @n.xsa.xia2.nsg13_lv_nmos[gm])
  let vds = v(xsa.p) - v(xsa.tail)
  let vdsat = @n.xsa.xia1.nsg13_lv_nmos[vdss]
  let tail = v(xsa.tail)
  set gm_ms = $&gm_ms
  set vds = $&vds
  set vdsat = $&vdsat
  set tail = $&tail

  noise v(iq, iqb) Vin dec 40 $f_low $bandwidth
  let noise_uv = 1e6 * inoise_total
  set noise_uv = $&noise_uv
  setplot previous
  let at = length(frequency) - 1
  let density = 1e9 * inoise_spectrum[at]
  set density = $&density

  let bandwidth_ghz = 1e-9 * $bandwidth
  set bandwidth_ghz = $&bandwidth_ghz
  echo "vdd = $supply"
  echo "regeneration_level = $level"
  echo "t_int_ps = $t_int_ps"
  echo "bandwidth_ghz = $bandwidth_ghz"
  echo "pair_gm_ms = $gm_ms"
  echo "hold_level = $hold_level"
  echo "drain_mid = $p_mid"
  echo "tail_mid = $tail_mid"
  echo "tail = $tail"
  echo "pair_vds = $vds"
  echo "pair_vdsat = $vdsat"
  echo "density_at_bandwidth_nv = $density"
  echo "noise_uv = $noise_uv"
end
quit
.endc
.end
