* olarcfinder path run: @TITLE@
.include "@MODEL_CARD@"
.include "cells.sp"
.temp @TEMP@
.option klu

* supplies, clock and launch data
vvdd VDD 0 @VDD@
vvss VSS 0 0
vclk clk 0 pwl(@CLOCK@)
vd d 0 pwl(@DATA@)

* launch flop, buffer chain and capture flop
xlaunch VSS VDD clk d n0 @FLOP@
@CHAIN@
xcapture VSS VDD clk @CAPTURE_D@ q @FLOP@
cload q 0 @LOAD@

.save v(clk) v(d) v(n0) v(@CAPTURE_D@) v(q)

.control
set noaskquit
tran 0.1p @STOP@ 0 @MAX_STEP@ uic

* levels either side of the launch and capture edges
meas tran launch when v(clk)=@HALF@ rise=@LAUNCH_COUNT@
meas tran capture when v(clk)=@HALF@ rise=@CAPTURE_COUNT@
meas tran dstart find v(@CAPTURE_D@) at=@BEFORE_LAUNCH@
meas tran dend find v(@CAPTURE_D@) at=@STOP_CHECK@
meas tran qstart find v(q) at=@BEFORE_CAPTURE@
meas tran qend find v(q) at=@STOP_CHECK@
echo "OLF launch=$&launch capture=$&capture dstart=$&dstart dend=$&dend qstart=$&qstart qend=$&qend"

* crossings only where the node got there, as the runner fails a run on a failed meas
if abs(dend - @D_FINAL@) < @NEAR@
  meas tran data when v(@CAPTURE_D@)=@HALF@ @D_EDGE@=last
  echo "OLF data=$&data"
end
if abs(qend - @Q_FINAL@) < @NEAR@
  meas tran output when v(q)=@HALF@ @Q_EDGE@=last
  echo "OLF output=$&output"
end
echo "OLF end"
.endc
.end
