equalizer 1 dB compression at 12 GHz, short form
* one transient at code 8, a 50 ohm source into RFIN and 50 ohm on RFOUT; the simulator stops at the end of each
* level and the emf steps to the next just after a zero crossing, so that the bias carries over as in a CW power
* sweep, and the last 4 periods of each level give the output fundamental
* after three small-signal levels a search holds whole dBm levels from -12 dBm until two levels 1 dB apart, each
* reached from below, bracket the 1 dB point, and writes the small-signal levels and that pair to p1db_sweep.txt
* for the post step; p1db_long.sp holds every level from -16 to -2 dBm
* Q1's base bias settles with a time constant of about 40 periods, so a level holds 100 periods after a 1 dB step,
* 40 ln(n) more after a jump of n dB and 180 after the small-signal levels
* trap stops on 'timestep too small' when a level of -1 to +5 dBm starts from rest, so gear is used

.option method=gear
.param f0=12e9 per={1/f0}

Vsupply vcc 0 {vdd}

* available power in dBm, set by the search
Vlev lev 0 dc -30
* periods a level holds after a 1 dB step, read by the search (convergence study: signoff sim --at hold=...)
.param hold=100
Vhold hold 0 {hold}
Rhold hold 0 1k
* a time point at every period's end, where a window ends
Vtick tick 0 pwl(0 0 {per} 1) r=0
Rtick tick 0 1k
* elapsed periods for the stops: 'stop when time > t' takes t to six digits, a few fs off a period's end
Vclock clock 0 pwl(0 0 {4000*per} 4000)
Rclock clock 0 1k

* emf amplitude sqrt(8 * 50 ohm * P_av)
Bemf src 0 V = sqrt(0.4*pow(10, v(lev)/10))*sin(2*pi*f0*time)
Rs src rfin 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer
Rload rfout 0 50

* trim code 8 at 1.2 V levels
Vtrim3 trim3 0 1.2
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* detector load
Ctap8 tap8 0 13.5f
Rtap8 tap8 0 1meg
Ctap12 tap12 0 13.5f
Rtap12 tap12 0 1meg

.control
* small-signal levels and their holds in periods, then the search's settings; kfirst is the law's slope,
* d ln(compression)/d level, until two levels give it
compose small values (-30) (-29) (-28)
compose smallhold values 16 8 8
let start = -12
let hold = @vhold[dc]
let holdfirst = hold + 80
let holdjump = 40
let kfirst = 0.3
let jumpmost = 4
let most = 12
let per = 1/12e9
let nmeas = 4
let h = per/64
let tol = h/100

* search tables by level + 40, from -40 to +10 dBm
let seen = vector(51)*0
let pouts = vector(51)*0
let comps = vector(51)*0
let rising = vector(51)*0
let smallout = vector(3)*0

save v(rfout) v(lev) v(clock)
let level = small[0]
let tend = smallhold[0]
let count = 0
let done = 0
let gss = 0
let prevlevel = 100
let prevcomp = 0
let low = 100
let rose = 1
let tstop = 4000*per
stop when v(clock) > $&tend
tran $&h $&tstop 0 $&h

while done = 0
* fundamental of the level's last periods, by trapezoids between the simulator's points, the intervals at the
* window's ends cut at its edges
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let dt = tb - ta
  let vo = v(rfout)
  let lv = v(lev)
  let wa = 2*pi*12e9*ta
  let wb = 2*pi*12e9*tb
  let la = lv[0,n-2]
  let lb = lv[1,n-1]
  let lo = (tend - nmeas)*per
  let hi = tend*per
  let t1 = ta + (lo - ta)*(ta lt lo)
  let t2 = tb + (hi - tb)*(tb gt hi)
  let m = t2 gt t1
  let f1 = (t1 - ta)/(dt + (dt eq 0))
  let f2 = (t2 - ta)/(dt + (dt eq 0))
  let ca = vo[0,n-2]*cos(wa)
  let cb = vo[1,n-1]*cos(wb)
  let sa = vo[0,n-2]*sin(wa)
  let sb = vo[1,n-1]*sin(wb)
  let cint = (2*ca + (cb - ca)*(f1 + f2))/2*(t2 - t1)
  let sint = (2*sa + (sb - sa)*(f1 + f2))/2*(t2 - t1)
  let span = (n-1)*mean(m*(t2 - t1))
  let a = 2*(n-1)*mean(m*cint)/span
  let b = 2*(n-1)*mean(m*sint)/span
  let pout = 10*log10((a^2 + b^2)/(2*50)/1e-3)
  let gain = pout - level
  let wanted = hi - lo
  if abs(span - wanted) > tol
    echo "error: the window of level $&level dBm spans $&span s, not $&wanted s"
    let done = 2
  end
  if vecmax(m*la - 1e3*(1 - m)) - vecmin(m*la + 1e3*(1 - m)) > 1e-6
    echo "error: the window of level $&level dBm straddles a step"
    let done = 2
  end
  if vecmax(m*la - 1e3*(1 - m)) ne level
    echo "error: the window of level $&level dBm ran at another level"
    let done = 2
  end
  echo "level $&level dBm to period $&tend gives $&pout dBm"

  if count < 3
* small-signal levels
    let smallout[count] = pout
    if count = 0
      let gss = gain
    end
    if count < 2
      let next = small[count + 1]
      let held = smallhold[count + 1]
    else
      let next = start
      let held = holdfirst
    end
  else
* search: a bracket counts only levels reached from below, as in a power sweep; a compressed level steps down
* 2 dB, a level after a step down climbs 1 dB, and any other steps up by the law of the last two levels
    let at = level + 40
    let comp = gss - gain
    let seen[at] = 1
    let pouts[at] = pout
    let comps[at] = comp
    let rising[at] = rose
    let next = level + 1
    if comp ge 1
      if rose and rising[at - 1] and comps[at - 1] < 1
        let low = level - 1
        let done = 1
      end
      let next = level - 2
    else
      if rose and rising[at + 1] and comps[at + 1] ge 1
        let low = level
        let done = 1
      end
      let above = 0
      let up = at + 1
      while up < 51
        if seen[up] and comps[up] ge 1
          let above = 1
        end
        let up = up + 1
      end
      if rose and not above
        let k = kfirst
        if prevlevel < level and prevcomp > 0 and comp > prevcomp
          let k = ln(comp/prevcomp)/(level - prevlevel)
        end
        let jump = floor(ln(1/max(comp, 0.05))/k)
        let next = level + min(max(jump, 1), jumpmost)
      end
    end
    let held = floor(hold + holdjump*ln(abs(next - level)) + 0.5)
    let rose = next gt level
    let prevlevel = level
    let prevcomp = comp
  end

  let count = count + 1
  if done = 0 and count ge most
    echo "error: no two levels 1 dB apart bracket the 1 dB point after $&most levels"
    let done = 2
  end
  if done = 0
    let level = next
    let tend = tend + held
    alter vlev dc = $&level
    delete all
    stop when v(clock) > $&tend
    resume
  end
end

if done = 1
  echo "# pav_dbm pout_dbm" > p1db_sweep.txt
  let k = 0
  while k < 3
    let level = small[k]
    let pout = smallout[k]
    echo $&level $&pout >> p1db_sweep.txt
    let k = k + 1
  end
  let level = low
  let pout = pouts[low + 40]
  echo $&level $&pout >> p1db_sweep.txt
  let level = low + 1
  let pout = pouts[low + 41]
  echo $&level $&pout >> p1db_sweep.txt
end
.endc

.end
