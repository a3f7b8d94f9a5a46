* ----------------------------------------------------------------------------
* bsw_track.sp   Tracking distortion of the sampling switch pair
* ----------------------------------------------------------------------------

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ============================================================================
* Supplies and input
* ============================================================================
vdd   vdd  0   {vdd}
ven   en   0   pulse(0 {vdd} 10n 0.5n 0.5n 10u 20u)

* 2.4 Vpp differential at 2 MHz, 50 ohm per side
vinp  srcp 0   sin({vicm} 0.6 2e6)
vinn  srcn 0   sin({vicm} -0.6 2e6)
rsp   srcp inp 50
rsn   srcn inn 50

* ============================================================================
* Switches under test
* ============================================================================
xswp  inp outp en vdd 0 havris_bsw w=10
xswn  inn outn en vdd 0 havris_bsw w=10
cholp outp 0   200f
choln outn 0   200f

* linear reference with the same pole, for the bench's own floor
rrp   srcp refp 150
rrn   srcn refn 150
crp   refp 0   200f
crn   refn 0   200f

.control
save v(outp) v(outn) v(refp) v(refn)

* ============================================================================
* Coherent record
* ============================================================================
* 1024 points over four input periods after 1 us of warm-up. The step cap
* keeps interpolation error near -100 dBc.
tran 1.953125n 3u 1u 0.25n
linearize v(outp) v(outn) v(refp) v(refn)
let npoint = 1024
let tdiff  = v(outp) - v(outn)
let rdiff  = v(refp) - v(refn)
let track  = tdiff[0,1023]
let linref = rdiff[0,1023]
let phase  = 2*pi*2e6*(time[0,1023] - time[0])

* ============================================================================
* Harmonics 2 to 15 by direct DFT
* ============================================================================
let fund_t = 0
let harm_t = 0
let fund_r = 0
let harm_r = 0
let k = 1
while k < 16
  let cosine = cos(k*phase)
  let sine   = sin(k*phase)
  let pow_t  = (mean(track*cosine))^2 + (mean(track*sine))^2
  let pow_r  = (mean(linref*cosine))^2 + (mean(linref*sine))^2
  if k = 1
    let fund_t = pow_t
    let fund_r = pow_r
  else
    let harm_t = harm_t + pow_t
    let harm_r = harm_r + pow_r
  end
  let k = k + 1
end

* ============================================================================
* Results
* ============================================================================
let thd      = 10*log10(harm_t/fund_t)
let floor    = 10*log10(harm_r/fund_r)
let amp_diff = 2*sqrt(fund_t)
echo "track_thd_dbc = $&thd"
echo "track_floor_dbc = $&floor"
echo "track_amplitude_v = $&amp_diff"
.endc

.end
