* olarcfinder delay job: @TITLE@
.include "@MODEL_CARD@"
.include "cell.sp"
.temp @TEMP@
.option klu
.param vdd=@VDD@ slew=10p load=1f tedge=100p

* supplies and stimulus
vvdd VDD 0 {vdd}
vvss VSS 0 0
@SOURCES@

* cell and load
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

* probed nodes only, to keep the session small
.save @SAVE@

* initial levels on every net
@IC@

.control
set noaskquit
let vdd = @VDD@
let half = vdd / 2
let lower = vdd * @SLEW_LOWER@
let upper = vdd * @SLEW_UPPER@
let near = 0.1 * vdd
let mstart = 0
let mend = 0
@POINTS@
rusage space
echo "OLF end"
.endc
.end
