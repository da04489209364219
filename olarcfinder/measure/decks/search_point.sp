* point @POINT@
let cslew = @CSLEW@
let rslew = @RSLEW@
alterparam cslew = $&cslew
alterparam rslew = $&rslew
let farpass = @FAR_PASS@
let farfail = @FAR_FAIL@
let hi = farpass
let lo = farfail
let width = @SEED_WIDTH@
let widened = 0
let lead = @LEAD@
let wait = @WAIT@
let waited = 0
let pfhi = 1
let pflo = -1
let refdelay = 0
let phase = @FIRST_PHASE@
let trials = 0
let found = 0
while phase < 5
  * offset of this trial
  if phase = 0
    let offset = farpass
  end
  if phase = 1
    let offset = hi
  end
  if phase = 2
    let offset = lo
  end
  if phase = 3
    let offset = (lo + hi) / 2
  end
  if phase = 4
    let offset = (pflo + pfhi) / 2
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
  let pushed = passed
  if phase = 0
    let refdelay = delay
  end
  if @CRITERION_DELAY@ = 1
    if delay > (1 + f) * refdelay
      let pushed = 0
    end
  else
    let excursion = mmax - @START@ * vdd
    if @START@ = 1
      let excursion = vdd - mmin
    end
    if excursion > f * vdd
      let pushed = 0
    end
  end
  * an output still moving after the start-up cycle gets a longer wait, and the trial runs again
  let retry = 0
  if abs(mstart - @START@ * vdd) > near / 10
    if waited < @MAX_EXTEND@
      let retry = 1
    end
  end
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
      echo "OLF point=@POINT@ phase=$&phase offset=$&offset class=$&passed push=$&pushed level=$&mend high=$&mmax low=$&mmin delay=$&delay"
    end
  end

  * next step
  if retry = 0
    if passed = 1
      if offset < pfhi
        let pfhi = offset
      end
    else
      if offset > pflo
        let pflo = offset
      end
    end
    if phase = 0
      if passed = 0
        let phase = 9
      else
        * the reference trial is the far-pass end
        let phase = 2
      end
    else
      if phase = 1
        if pushed = 1
          let phase = 2
        else
          let lo = hi
          let hi = hi + width
          let width = width * 2
          let widened = widened + 1
        end
      else
        if phase = 2
          if passed = 0
            let phase = 3
          else
            if pushed = 1
              let hi = lo
            end
            let lo = lo - width
            let width = width * 2
            let widened = widened + 1
          end
        else
          if phase = 3
            if pushed = 1
              let hi = offset
            else
              let lo = offset
            end
          else
            if passed = 1
              let pfhi = offset
            else
              let pflo = offset
            end
          end
        end
      end
    end
  end
  if phase = 3
    if @CONFIRM@ = 1
      let phase = 5
      let found = 1
    end
  end
  if phase = 3
    if hi - lo <= resolution
      let phase = 4
    end
  end
  if phase = 4
    if pfhi - pflo <= resolution
      let phase = 5
      let found = 1
    end
  end
  if widened > @MAX_WIDEN@
    let phase = 9
  end
  if trials >= @MAX_TRIALS@
    let phase = 9
  end
end
if found = 1
  echo "OLF point=@POINT@ phase=done trials=$&trials"
else
  echo "OLF point=@POINT@ phase=stopped trials=$&trials widened=$&widened"
end
