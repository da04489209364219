* point @POINT@
let slew = @SLEW@
let load = @LOAD@
alterparam slew = $&slew
alterparam load = $&load
let lead = @LEAD@
let wait = @WAIT@
let waited = 0
let settle = @SETTLE@ + @SETTLE_PER_FF@ * load * 1e15
let extended = 0
let again = 1
while again = 1
  let tedge = lead + slew / 1.6
  alterparam tedge = $&tedge
  let tpre = tedge - slew / 1.6 - 2p
  let tend = tedge + slew / 1.6 + settle
  let tstop = tend + 2p
  reset
  tran 0.1p $&tstop 0 @MAX_STEP@ uic
  meas tran vstart find v(@OUTPUT@) at=$&tpre
  meas tran vend find v(@OUTPUT@) at=$&tend
  let const.mstart = vstart
  let const.mend = vend
  let const.again = 0
  * an output still moving after the start-up cycle gets a longer wait before the edge
  if abs(vstart - @START@ * vdd) > near / 10
    if const.waited < @MAX_EXTEND@
      let const.again = 1
      let const.waited = const.waited + 1
      let const.lead = const.lead + const.wait
      let const.wait = const.wait * 2
    end
  end
  * an output that started right but has not settled gets a window twice as long
  if const.again = 0
    if abs(vstart - @START@ * vdd) <= near
      if abs(vend - @FINAL@ * vdd) > near
        if const.extended < @MAX_EXTEND@
          let const.again = 1
          let const.extended = const.extended + 1
          let const.settle = const.settle * 2
        end
      end
    end
  end
  if const.again = 1
    setplot const
    destroy all
  end
end
let good = 1
if abs(mstart - @START@ * vdd) > near
  let good = 0
end
if abs(mend - @FINAL@ * vdd) > near
  let good = 0
end
if good = 1
  meas tran delay trig v(@RELATED@) val=$&half @RELATED_EDGE@=last targ v(@OUTPUT@) val=$&half @OUTPUT_EDGE@=last
  meas tran transition trig v(@OUTPUT@) val=$&@FIRST@ @OUTPUT_EDGE@=last targ v(@OUTPUT@) val=$&@SECOND@ @OUTPUT_EDGE@=last
  echo "OLF point=@POINT@ class=pass start=$&mstart level=$&mend extended=$&extended waited=$&waited delay=$&delay transition=$&transition"
else
  echo "OLF point=@POINT@ class=badstate start=$&mstart level=$&mend extended=$&extended waited=$&waited"
end
setplot const
destroy all
