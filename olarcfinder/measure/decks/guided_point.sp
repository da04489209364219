* point @POINT@, guided by the law of its criterion
let cslew = @CSLEW@
let rslew = @RSLEW@
alterparam cslew = $&cslew
alterparam rslew = $&rslew
let farpass = @FAR_PASS@
let farfail = @FAR_FAIL@
let chain = @CHAIN@
let lead = @LEAD@
let wait = @WAIT@
let waited = 0

* verified brackets, push-out and pass-fail; 1 s and -1 s stand for none yet
let polo = -1
let pohi = 1
let dpolo = 0
let dpohi = 0
let pohi2 = 1
let dpohi2 = 0
let pflo = -1
let pfhi = 1
let dpfhi = 0
let pfhi2 = 1
let dpfhi2 = 0
let sawpass = 0
let sawfail = 0
let ceiling = farpass
let reach = @REACH@
let widened = 0
let width1 = 0
let width2 = 0
let tries = 0
let closes = 0
let streak = 0
let nudge = resolution
let trials = 0
let found = 0

* own reference, or the job's last one where the neighbour's curve was steep; an
* excursion has no reference, and only an unseeded point checks its far-pass end first
if @REUSE@ = 0
  let haveref = 0
end
let phase = 0
if haveref = 1
  let phase = 1
  if nslope > 0
    if nslope < @FLAT@
      let phase = 0
    end
  end
end
let target = (1 + f) * refd
if @CRITERION_DELAY@ = 0
  let target = f * vdd
  let phase = 1
  if nbn = 0
    let phase = 0
  end
end

let rerun = 0
while phase < 5
  if rerun = 0
@STEP@
  end

  * event times
  let early = 0
  if @DATA_SIGN@ * offset < 0
    let early = -@DATA_SIGN@ * offset
  end
  let tc = lead + rslew / 1.6 + cslew / 1.6 + early
  let td = tc + @DATA_SIGN@ * offset
  let tpre = lead - 5p
  let tlast = tc + rslew / 1.6
  if td + cslew / 1.6 > tlast
    let tlast = td + cslew / 1.6
  end
  let tend = tlast + @WINDOW@
  let tstop = tend + 2p
  alterparam off = $&offset
  alterparam tc = $&tc
  alterparam td = $&td
  reset
  tran 0.1p $&tstop 0 @MAX_STEP@ @UIC@
  meas tran vstart find v(@OUTPUT@) at=$&tpre
  meas tran vend find v(@OUTPUT@) at=$&tend
  meas tran vmax max v(@OUTPUT@) from=$&tpre to=$&tend
  meas tran vmin min v(@OUTPUT@) from=$&tpre to=$&tend
  let const.mstart = vstart
  let const.mend = vend
  let const.mmax = vmax
  let const.mmin = vmin
  let const.passed = 1
  if abs(vend - @FINAL@ * vdd) > near
    let const.passed = 0
  end
  let const.delay = 0
  if const.passed = 1
    @MEASURE@
  end
  setplot const
  destroy all
  let trials = trials + 1

  * classify
  let stateok = 1
  if abs(mstart - @START@ * vdd) > near
    let stateok = 0
  end
  let value = delay
  if @CRITERION_DELAY@ = 1
    if phase = 0
      let refd = delay
      let target = (1 + f) * refd
    end
  else
    let value = mmax - @START@ * vdd
    if @START@ = 1
      let value = vdd - mmin
    end
  end
  if passed = 0
    let value = 0
  end
  let pushed = passed
  if value > target
    let pushed = 0
  end
  * printed beside the value because 6 digits of a 150 ps delay hide the steps the law is fitted on
  let excess = value - target
  * an output still moving after the start-up cycle gets a longer wait, and the trial runs again
  let retry = 0
  if abs(mstart - @START@ * vdd) > near / 10
    if waited < @MAX_EXTEND@
      let retry = 1
    end
  end
  let rerun = retry
  if retry = 1
    echo "OLF point=@POINT@ phase=wait offset=$&offset start=$&mstart lead=$&lead"
    let waited = waited + 1
    let lead = lead + wait
    let wait = wait * 2
  else
    if stateok = 0
      echo "OLF point=@POINT@ phase=$&phase offset=$&offset class=badstate start=$&mstart level=$&mend"
      let phase = 9
    else
      echo "OLF point=@POINT@ phase=$&phase offset=$&offset class=$&passed push=$&pushed level=$&mend high=$&mmax low=$&mmin delay=$&delay value=$&value excess=$&excess ref=$&refd step=$&kind"
    end
  end

  * brackets
  if retry = 0
    if phase < 3
      if passed = 1
        if offset < pfhi
          let pfhi2 = pfhi
          let dpfhi2 = dpfhi
          let pfhi = offset
          let dpfhi = value
        else
          if offset < pfhi2
            let pfhi2 = offset
            let dpfhi2 = value
          end
        end
      else
        if offset > pflo
          let pflo = offset
        end
      end
    end
    if phase = 1
      if pushed = 1
        if offset < pohi
          let pohi2 = pohi
          let dpohi2 = dpohi
          let pohi = offset
          let dpohi = value
        end
        let sawpass = 1
      else
        if offset > polo
          let polo = offset
          let dpolo = value
        end
        let sawfail = 1
      end
    end
    if phase > 0
      let tries = tries + 1
    end
    if phase = 0
      let phase = 1
      let haveref = 1
      if pushed = 0
        let phase = 9
      end
    end
  end

  * a closed bracket ends its phase
  if phase = 1
    if sawpass = 1
      if sawfail = 1
        if pohi - polo <= resolution * 1.005
          let phase = 2
          let tries = 0
          let reach = @REACH@
          let width1 = 0
          let width2 = 0
          let closes = 0
          let streak = 0
          let nudge = resolution
        end
      end
    end
  end
  if phase = 2
    if pflo > -1
      if pfhi - pflo <= resolution * 1.005
        let phase = 5
        let found = 1
      end
    end
  end

  * a reused reference that the far-pass end does not meet leaves no bracket
  if polo >= ceiling
    let phase = 9
  end
  if widened > @MAX_WIDEN@
    let phase = 9
  end
  if trials >= @MAX_TRIALS@
    let phase = 9
  end
end

* what the next point of the chain starts from
if found = 1
  let nb2 = nb1
  let nb2s = nb1s
  let nb1 = pohi
  let nb1s = chain
  let nbn = nbn + 1
  let ngap = pohi - pfhi
  let nslope = 0
  if dpolo > dpohi + lawspan
    let nslope = (dpolo - dpohi) / (pohi - polo)
    if polo > pflo
      if pflo > -1
        let fitted = (dpolo - dpohi) / ln((pohi - pflo) / (polo - pflo))
        if fitted > taumin
          if fitted < taumax
            let ntau = fitted
          end
        end
      end
    end
  end
  echo "OLF point=@POINT@ phase=done trials=$&trials bound=$&nb1 gap=$&ngap slope=$&nslope tau=$&ntau"
else
  let nbn = 0
  echo "OLF point=@POINT@ phase=stopped trials=$&trials widened=$&widened"
end
