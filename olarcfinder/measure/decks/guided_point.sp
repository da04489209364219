* point @POINT@, searched at one load and checked at the others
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
compose windows values @WINDOWS@

* candidates of both criteria and the load that set the push-out one
let checkonly = @CHECK_ONLY@
let cpo = 0
let cpf = 0
@PRESET@
let searched = nbload
if checkonly = 1
  let searched = -1
end
let stage = -1
let lidx = searched
if checkonly = 1
  let stage = 0
  let lidx = 0
end
let setter = lidx
let spolo = -1
let spohi = 1
let sdpolo = 0
let sdpohi = 0
let spflo = -1
let trials = 0
let found = 0
let newload = 1
let rerun = 0
let phase = 0

while stage < nloads
  * fresh brackets at each load; 1 s and -1 s stand for none yet
  if newload = 1
    let newload = 0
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
    let ltrials = 0
    let pofail = 0
    let pffail = 0
    let stepup = 0
    let pfcheck = 1
    let loadnow = loads[lidx]
    let window = windows[lidx]
    alterparam load = $&loadnow
    let phase = 0
    let target = 0
    if @CRITERION_DELAY@ = 0
      * an excursion has no reference, and only an unseeded search checks its far-pass end first
      let target = f * vdd
      if stage > -1
        let phase = 3
      else
        if nbn > 0
          let phase = 1
        end
      end
    end
  end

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
  let tend = tlast + window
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
  let ltrials = ltrials + 1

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
      echo "OLF point=@POINT@ phase=$&phase offset=$&offset class=$&passed push=$&pushed level=$&mend high=$&mmax low=$&mmin delay=$&delay value=$&value excess=$&excess ref=$&refd step=$&kind load=$&lidx"
    end
  end

  * brackets: pass-fail from every trial at this load, push-out from searches and push-out checks
  if retry = 0
    if phase < 5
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
    let pobracket = 0
    if phase = 1
      let pobracket = 1
    end
    if phase = 3
      let pobracket = 1
    end
    if pobracket = 1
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
    if phase = 1
      let tries = tries + 1
    end
    if phase = 2
      let tries = tries + 1
    end

    * a failing check starts a search at this load from its verified fail
    let decide = 0
    if phase = 4
      let pffail = 1 - passed
      let decide = 1
    end
    if phase = 3
      let pofail = 1 - pushed
      let decide = 1
      if passed = 0
        let pffail = 1
      else
        if cpf < cpo
          let phase = 4
          let decide = 0
        end
      end
    end
    if decide = 1
      let tries = 0
      let reach = @REACH@
      let width1 = 0
      let width2 = 0
      let closes = 0
      let streak = 0
      let nudge = resolution
      let phase = 5
      if pffail = 1
        let phase = 2
        let stepup = 1
        let pfcheck = pfhi
      end
      if pofail = 1
        let phase = 1
        let stepup = 0
      end
    end
    if phase = 0
      let phase = 1
      if stage > -1
        let phase = 3
      end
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
          let phase = 5
          if stage = -1
            let phase = 2
          end
          if pffail = 1
            let phase = 2
          end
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
      end
    end
  end

  * a reference that the far-pass end does not meet leaves no bracket
  if phase < 5
    if polo >= ceiling
      let phase = 9
    end
  end
  if widened > @MAX_WIDEN@
    let phase = 9
  end
  if ltrials >= @MAX_TRIALS@
    let phase = 9
  end

  * a finished load raises the candidates it searched, then the next load in index order
  if phase = 5
    let raised = pofail
    if stage = -1
      let raised = 1
      let cpf = pfhi
    end
    if pffail = 1
      let cpf = pfhi
    end
    if raised = 1
      let cpo = pohi
      let setter = lidx
      let spolo = polo
      let spohi = pohi
      let sdpolo = dpolo
      let sdpohi = dpohi
      let spflo = pflo
    end
    let stage = stage + 1
    if stage = searched
      let stage = stage + 1
    end
    let lidx = stage
    let newload = 1
  end
  if phase = 9
    let stage = nloads + 1
  end
end
if stage = nloads
  let found = 1
end

* what the next point of the chain starts from
if found = 1
  let nb2 = nb1
  let nb2s = nb1s
  let nb1 = cpo
  let nb1s = chain
  let nbn = nbn + 1
  let nbload = setter
  let ngap = cpo - cpf
  let nslope = 0
  if sdpolo > sdpohi + lawspan
    let nslope = (sdpolo - sdpohi) / (spohi - spolo)
    if spolo > spflo
      if spflo > -1
        let fitted = (sdpolo - sdpohi) / ln((spohi - spflo) / (spolo - spflo))
        if fitted > taumin
          if fitted < taumax
            let ntau = fitted
          end
        end
      end
    end
  end
  echo "OLF point=@POINT@ phase=done trials=$&trials bound=$&cpo passfail=$&cpf setter=$&setter gap=$&ngap slope=$&nslope tau=$&ntau"
else
  let nbn = 0
  echo "OLF point=@POINT@ phase=stopped trials=$&trials widened=$&widened load=$&lidx"
end
