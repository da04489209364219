* olarcfinder direct run: @TITLE@
.include "@MODEL_CARD@"
.include "cell.sp"
.temp @TEMP@
.option klu

* supplies and stimulus, the start state clocked in from power-up or held from the operating point
vvdd VDD 0 @VDD@
vvss VSS 0 0
@SOURCES@

* cell and load
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 @LOAD@

.save @SAVE@

.control
set noaskquit
tran 0.1p @STOP@ 0 @MAX_STEP@ @UIC@
meas tran vstart find v(@OUTPUT@) at=@CHECK@
meas tran vend find v(@OUTPUT@) at=@END@
meas tran vhigh max v(@OUTPUT@) from=@CHECK@ to=@END@
meas tran vlow min v(@OUTPUT@) from=@CHECK@ to=@END@
echo "OLF start=$&vstart end=$&vend high=$&vhigh low=$&vlow"
@DELAY@
echo "OLF end"
.endc
.end
