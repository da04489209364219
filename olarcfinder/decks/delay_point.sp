* point @POINT@
let slew = @SLEW@
let load = @LOAD@
alterparam slew = $&slew
alterparam load = $&load
let tedge = @LEAD@ + slew / 1.6
alterparam tedge = $&tedge
let tpre = tedge - slew / 1.6 - 2p
let tend = tedge + slew / 1.6 + @SETTLE@ + @SETTLE_PER_FF@ * load * 1e15
let tstop = tend + 2p
reset
tran 0.1p $&tstop 0 @MAX_STEP@ uic
meas tran vstart find v(@OUTPUT@) at=$&tpre
meas tran vend find v(@OUTPUT@) at=$&tend
let good = 1
if abs(vstart - @START@ * vdd) > near
  let good = 0
end
if abs(vend - @FINAL@ * vdd) > near
  let good = 0
end
if good = 1
  meas tran delay trig v(@RELATED@) val=$&half @RELATED_EDGE@=1 targ v(@OUTPUT@) val=$&half @OUTPUT_EDGE@=last
  meas tran transition trig v(@OUTPUT@) val=$&@FIRST@ @OUTPUT_EDGE@=last targ v(@OUTPUT@) val=$&@SECOND@ @OUTPUT_EDGE@=last
  echo "OLF point=@POINT@ class=pass start=$&vstart level=$&vend delay=$&delay transition=$&transition"
else
  echo "OLF point=@POINT@ class=badstate start=$&vstart level=$&vend"
end
setplot const
destroy all
