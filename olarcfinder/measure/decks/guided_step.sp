  * kind of step: 0 reference, 1 first estimate, 2 law, 3 closing, 4 bisection, 5 reach, 6 far-fail end,
  * 7 push-out check, 8 pass-fail check, 9 step up from a failed check
  if phase < 3

    * bracket of the criterion searched
    let lo = polo
    let hi = pohi
    let lower = sawfail
    let upper = sawpass
    if phase = 2
      let lo = pflo
      let hi = pfhi
      let lower = 0
      if pflo > -1
        let lower = 1
      end
      let upper = 1
      * a pass-fail bound at a checked load lies mostly a few tenths of a ps above the failed
      * check, so the search steps up from it, doubling the step, until its first capture
      if stepup = 1
        if pfhi >= pfcheck
          if pflo + nudge < pfcheck - resolution / 2
            let upper = 0
          end
        end
      end
    end
    * an unseeded point takes its own reference as the pass end
    if phase = 1
      if upper = 0
        if nbn = 0
          if lower = 1
            let hi = ceiling
            let upper = 1
          end
        end
      end
    end

    * two trials that have not halved the verified bracket hand the next one to bisection,
    * except after a single closing step, which is meant to shave one end only
    let width = 0
    if lower + upper = 2
      let width = hi - lo
    end
    let halve = 0
    if width > 0
      if width2 > 0
        if width > width2 / 2
          let halve = 1
        end
      end
    end
    if closes = 1
      let halve = 0
    end
    let width2 = width1
    let width1 = width

    * law d = a - tau ln(x - x0) through two captured trials, x1 below x2, or through one and the gap
    let have = 0
    let x1 = 0
    let d1 = 0
    let x2 = 0
    let d2 = 0
    if phase = 1
      if sawpass = 1
        if dpolo > dpohi + lawspan
          let x1 = polo
          let d1 = dpolo
          let x2 = pohi
          let d2 = dpohi
          let have = 2
        else
          if dpohi > dpohi2 + lawspan
            if dpohi2 > 0
              let x1 = pohi
              let d1 = dpohi
              let x2 = pohi2
              let d2 = dpohi2
              let have = 2
            end
          end
        end
        if have = 0
          let x1 = pohi
          let d1 = dpohi
          let have = 1
        end
      else
        if dpolo > 0
          let x1 = polo
          let d1 = dpolo
          let have = 1
        end
      end
    end
    if phase = 2
      if dpfhi > dpfhi2 + lawspan
        if dpfhi2 > 0
          let x1 = pfhi
          let d1 = dpfhi
          let x2 = pfhi2
          let d2 = dpfhi2
          let have = 2
        end
      end
      if have = 0
        let x1 = pfhi
        let d1 = dpfhi
        let have = 1
      end
    end
    * the law from one capture stands only while the last two captures rise towards the limit
    if have = 1
      if phase = 1
        if sawpass = 1
          if dpohi2 > 0
            if dpohi < dpohi2 + lawspan
              let have = 0
            end
          end
        end
      end
      if phase = 2
        if dpfhi2 > 0
          if dpfhi < dpfhi2 + lawspan
            let have = 0
          end
        end
      end
    end
    if ntau = 0
      let have = 0
    end
    if have = 1
      if ngap = 0
        let have = 0
      end
    end
    if have = 1
      if abs(target - d1) > lawrange * ntau
        let have = 0
      end
    end
    if have = 2
      if (d1 - d2) > lawrange * ntau
        let have = 0
      end
    end

    * the push-out bound solves d = target, the pass-fail bound is x0
    let estimate = 0
    if have = 2
      let ratio = exp((d1 - d2) / ntau)
      let base = (ratio * x1 - x2) / (ratio - 1)
      let estimate = base
      if phase = 1
        if abs(d1 - target) > lawrange * ntau
          let have = 0
        else
          let estimate = base + (x1 - base) * exp((d1 - target) / ntau)
        end
      end
    end
    if have = 1
      let estimate = x1 - ngap * (exp((target - d1) / ntau) - 1)
      if phase = 2
        let estimate = x1 - ngap * exp((target - d1) / ntau)
      end
    end

    * first trial of a phase from the neighbours
    if phase = 1
      if sawpass = 0
        if sawfail = 0
          let have = 0
          if nbn > 0
            let estimate = nb1
            if nbn > 1
              let estimate = nb1 + (nb1 - nb2) * (chain - nb1s) / (nb1s - nb2s)
            end
            let have = 3
          end
        end
      end
    end
    if phase = 2
      if tries = 0
        if ngap > 0
          let gap = ngap
          if nslope > 0
            if dpolo > dpohi
              let gap = ngap * nslope * (pohi - polo) / (dpolo - dpohi)
            end
          end
          let estimate = pohi - gap
          let have = 1
        end
      end
    end

    * next offset: the estimate inside a verified bracket, else bisection or a step within the reach
    let kind = 4
    if lower = 1
      if upper = 1
        let offset = (lo + hi) / 2
        if have > 0
          if halve = 0
            if estimate > lo
              if estimate < hi
                let offset = estimate
                let kind = 2
                if hi - estimate < close
                  let offset = hi - resolution
                  let kind = 3
                end
                if estimate - lo < close
                  if estimate - lo < hi - estimate
                    let offset = lo + resolution
                    let kind = 3
                  end
                end
              end
            end
          end
        end
      else
        let offset = lo + reach
        let kind = 5
        if have > 0
          if estimate > lo
            if estimate < offset
              let offset = estimate
              let kind = 2
              if estimate - lo < close
                let offset = lo + nudge
                let kind = 3
              end
              if estimate - lo < nudge
                let offset = lo + nudge
                let kind = 3
              end
            end
          end
        end
        if offset >= ceiling
          let offset = ceiling
          let kind = 4
        end
        if phase = 2
          let offset = lo + nudge
          let kind = 9
        end
      end
    else
      if upper = 1
        let offset = hi - reach
        let kind = 5
        if have > 0
          if estimate < hi
            if estimate > offset
              let offset = estimate
              let kind = 2
              if hi - estimate < close
                let offset = hi - nudge
                let kind = 3
              end
              if hi - estimate < nudge
                let offset = hi - nudge
                let kind = 3
              end
            end
          end
        end
      else
        let offset = farfail
        let kind = 6
        if have = 3
          let offset = estimate
          let kind = 1
        end
      end
    end
    if kind = 5
      let reach = reach * 2
      let widened = widened + 1
    end
    * with one side unverified, the least step from the verified end doubles from the second
    * trial on, so a law that keeps missing the other side cannot creep
    if kind = 3
      let closes = closes + 1
    else
      let closes = 0
    end
    if lower + upper = 1
      if streak > 0
        let nudge = nudge * 2
      end
      let streak = streak + 1
    else
      let streak = 0
      let nudge = resolution
    end
  end
  if phase = 0
    let offset = farpass
    let kind = 0
  end
  if phase = 3
    let offset = cpo + resolution
    let kind = 7
  end
  if phase = 4
    let offset = cpf + resolution
    let kind = 8
  end
