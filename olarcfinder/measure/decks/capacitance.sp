* olarcfinder capacitance job: @TITLE@
.include "@MODEL_CARD@"
.include "cell.sp"
.temp @TEMP@
.option klu
.param vdd=@VDD@ slew=@SLEW@ tedge={@LEAD@+@SLEW@/1.6}

* supplies and stimulus
vvdd VDD 0 {vdd}
vvss VSS 0 0
@SOURCES@

* cell
xcell @PORTS@ @CELL@

* probed nodes only
.save v(@PIN@) i(@SOURCE@)

* initial levels on every net
@IC@

.control
set noaskquit
let vdd = @VDD@
let tfrom = @LEAD@
let tend = @LEAD@ + 2 * @SLEW@ / 1.6 + @SETTLE@
let tstop = tend + 2p
tran 0.05p $&tstop 0 @MAX_STEP@ uic
meas tran charge integ i(@SOURCE@) from=$&tfrom to=$&tend
echo "OLF pin=@PIN@ charge=$&charge"
rusage space
echo "OLF end"
.endc
.end
