* olarcfinder search job: @TITLE@
.include "@MODEL_CARD@"
.include "cell.sp"
.temp @TEMP@
.option klu
.param vdd=@VDD@ cslew=10p rslew=10p off=0 tc=100p td=100p load=@LOAD@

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
let near = 0.1 * vdd
let f = @PUSHOUT@
let resolution = @RESOLUTION@
@CARRY@
let mstart = 0
let mend = 0
let mmax = 0
let mmin = 0
let passed = 0
let pushed = 0
let delay = 0
@POINTS@
rusage space
echo "OLF end"
.endc
.end
