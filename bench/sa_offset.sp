Sense amplifier input offset by bisection
*==============================================================================
* sa_offset.sp    Input offset of qs_sa with its mismatch draw
*==============================================================================

.param dv = 0

*------------------------------------------------------------------------------
* Supply and bitlines
*------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
* the sense amplifier alone on its own supply, for the energy per decision
Vsa    vsa    0 {vdd}

* One bitline stays at vdd and the other sits dv lower, as after precharge and
* a cell read. 100 kOhm sets the level yet leaves the bitline floating for the
* nanosecond of the decision, so kickback is not restored.
Vbl    bl_src  0 {vdd - 0.5 * (abs(dv) - dv)}
Vblb   blb_src 0 {vdd - 0.5 * (abs(dv) + dv)}
Rbl    bl_src  bl  100k
Rblb   blb_src blb 100k
Xcbl   bl   0 cparasitic c=28f
Xcblb  blb  0 cparasitic c=28f

*------------------------------------------------------------------------------
* Sense enable
*------------------------------------------------------------------------------
Vsae   sae_src 0 pulse(0 {vdd} 0.5n 100p 100p 3n 10n)
Xsae   sae sae_src vdd 0 sg13g2_buf_4

*------------------------------------------------------------------------------
* Device and load
*------------------------------------------------------------------------------
Xsa    bl blb sae q_n qb_n vsa 0 qs_sa
Xdout  q_n qb_n vdd vdd rd dout vdd 0 qs_dout
Xcdout dout 0 cparasitic c=15f

.control
set num_threads=1
option method=gear reltol=1e-4

* Runs 0 and 1 check that both ends of the range decide their own way, the
* rest bisect down to 0.05 mV. Every run opens a new plot, so the levels
* leave it through shell variables and the search state stays in const.
let low  = -0.1
let high = 0.1
let ends = 0
let run  = 0
while run lt 14
  let differential = (low + high) / 2
  if run = 0
    let differential = high
  end
  if run = 1
    let differential = low
  end
  alterparam dv = $&differential
  reset
  tran 10p 2.8n
  let last = length(time) - 1
  let bl_won = v(q_n)[last] lt v(qb_n)[last]
  set decision = $&bl_won
  setplot const
  if run lt 2
    if $decision = (run = 0)
      let ends = ends + 1
    end
  else
    if $decision
      let high = differential
    else
      let low = differential
    end
  end
  let run = run + 1
end

if ends = 2
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "sa_offset: offset beyond 100 mV, no figure"
end

* Energy of one decision at 100 mV from the amplifier's own supply, with the
* precharge after sae falls at 3.6 ns, so the window ends at 8 ns.
alterparam dv = 0.1
reset
tran 10p 8n
meas tran charge integ i(Vsa) from=0 to=8n
let decision_fj = -charge * v(vsa)[0] * 1e15
echo "decision_fj = $&decision_fj"
.endc
.end
