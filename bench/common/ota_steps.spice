* non-overlapping phases, phase 1 also autozeroes. Phase 1 is on from time
* zero, so the operating point has the ota in unity-gain feedback and
* converges without the transient fallback.
vp1 p1s 0 pulse({vdd} 0 495n 2n 2n 508n 1u)
vp1b p1bs 0 pulse(0 {vdd} 495n 2n 2n 508n 1u)
vp2 p2s 0 pulse(0 {vdd} 505n 2n 2n 488n 1u)
vp2b p2bs 0 pulse({vdd} 0 505n 2n 2n 488n 1u)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* device under test, 2.2 pF on each output
xota inp inn outp outn vcm_fe iref_fe p1 p1b p1 p1b p2 p2b vdda 0 ota
xclp outp 0 cap_cmim w=38.3e-6 l=38.3e-6 m=1
xcln outn 0 cap_cmim w=38.3e-6 l=38.3e-6 m=1

* unity-gain charge amplifier around it: reset in phase 1, one step per phase 2
xcfp outp inn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcfn outn inp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip sp inp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin sn inn cap_cmim w=25.8e-6 l=25.8e-6 m=1
rsp sps sp 1k
rsn sns sn 1k

* differential steps from -1.0 V to +1.0 V at the output, 50 mV apart, after eight settling cycles
vsp sps 0 pwl(
+ 0 {vdd/2}
+ 8.500u {vdd/2} 8.502u {vdd/2-0.500} 8.996u {vdd/2-0.500} 8.998u {vdd/2}
+ 9.500u {vdd/2} 9.502u {vdd/2-0.475} 9.996u {vdd/2-0.475} 9.998u {vdd/2}
+ 10.500u {vdd/2} 10.502u {vdd/2-0.450} 10.996u {vdd/2-0.450} 10.998u {vdd/2}
+ 11.500u {vdd/2} 11.502u {vdd/2-0.425} 11.996u {vdd/2-0.425} 11.998u {vdd/2}
+ 12.500u {vdd/2} 12.502u {vdd/2-0.400} 12.996u {vdd/2-0.400} 12.998u {vdd/2}
+ 13.500u {vdd/2} 13.502u {vdd/2-0.375} 13.996u {vdd/2-0.375} 13.998u {vdd/2}
+ 14.500u {vdd/2} 14.502u {vdd/2-0.350} 14.996u {vdd/2-0.350} 14.998u {vdd/2}
+ 15.500u {vdd/2} 15.502u {vdd/2-0.325} 15.996u {vdd/2-0.325} 15.998u {vdd/2}
+ 16.500u {vdd/2} 16.502u {vdd/2-0.300} 16.996u {vdd/2-0.300} 16.998u {vdd/2}
+ 17.500u {vdd/2} 17.502u {vdd/2-0.275} 17.996u {vdd/2-0.275} 17.998u {vdd/2}
+ 18.500u {vdd/2} 18.502u {vdd/2-0.250} 18.996u {vdd/2-0.250} 18.998u {vdd/2}
+ 19.500u {vdd/2} 19.502u {vdd/2-0.225} 19.996u {vdd/2-0.225} 19.998u {vdd/2}
+ 20.500u {vdd/2} 20.502u {vdd/2-0.200} 20.996u {vdd/2-0.200} 20.998u {vdd/2}
+ 21.500u {vdd/2} 21.502u {vdd/2-0.175} 21.996u {vdd/2-0.175} 21.998u {vdd/2}
+ 22.500u {vdd/2} 22.502u {vdd/2-0.150} 22.996u {vdd/2-0.150} 22.998u {vdd/2}
+ 23.500u {vdd/2} 23.502u {vdd/2-0.125} 23.996u {vdd/2-0.125} 23.998u {vdd/2}
+ 24.500u {vdd/2} 24.502u {vdd/2-0.100} 24.996u {vdd/2-0.100} 24.998u {vdd/2}
+ 25.500u {vdd/2} 25.502u {vdd/2-0.075} 25.996u {vdd/2-0.075} 25.998u {vdd/2}
+ 26.500u {vdd/2} 26.502u {vdd/2-0.050} 26.996u {vdd/2-0.050} 26.998u {vdd/2}
+ 27.500u {vdd/2} 27.502u {vdd/2-0.025} 27.996u {vdd/2-0.025} 27.998u {vdd/2}
+ 28.500u {vdd/2} 28.502u {vdd/2} 28.996u {vdd/2} 28.998u {vdd/2}
+ 29.500u {vdd/2} 29.502u {vdd/2+0.025} 29.996u {vdd/2+0.025} 29.998u {vdd/2}
+ 30.500u {vdd/2} 30.502u {vdd/2+0.050} 30.996u {vdd/2+0.050} 30.998u {vdd/2}
+ 31.500u {vdd/2} 31.502u {vdd/2+0.075} 31.996u {vdd/2+0.075} 31.998u {vdd/2}
+ 32.500u {vdd/2} 32.502u {vdd/2+0.100} 32.996u {vdd/2+0.100} 32.998u {vdd/2}
+ 33.500u {vdd/2} 33.502u {vdd/2+0.125} 33.996u {vdd/2+0.125} 33.998u {vdd/2}
+ 34.500u {vdd/2} 34.502u {vdd/2+0.150} 34.996u {vdd/2+0.150} 34.998u {vdd/2}
+ 35.500u {vdd/2} 35.502u {vdd/2+0.175} 35.996u {vdd/2+0.175} 35.998u {vdd/2}
+ 36.500u {vdd/2} 36.502u {vdd/2+0.200} 36.996u {vdd/2+0.200} 36.998u {vdd/2}
+ 37.500u {vdd/2} 37.502u {vdd/2+0.225} 37.996u {vdd/2+0.225} 37.998u {vdd/2}
+ 38.500u {vdd/2} 38.502u {vdd/2+0.250} 38.996u {vdd/2+0.250} 38.998u {vdd/2}
+ 39.500u {vdd/2} 39.502u {vdd/2+0.275} 39.996u {vdd/2+0.275} 39.998u {vdd/2}
+ 40.500u {vdd/2} 40.502u {vdd/2+0.300} 40.996u {vdd/2+0.300} 40.998u {vdd/2}
+ 41.500u {vdd/2} 41.502u {vdd/2+0.325} 41.996u {vdd/2+0.325} 41.998u {vdd/2}
+ 42.500u {vdd/2} 42.502u {vdd/2+0.350} 42.996u {vdd/2+0.350} 42.998u {vdd/2}
+ 43.500u {vdd/2} 43.502u {vdd/2+0.375} 43.996u {vdd/2+0.375} 43.998u {vdd/2}
+ 44.500u {vdd/2} 44.502u {vdd/2+0.400} 44.996u {vdd/2+0.400} 44.998u {vdd/2}
+ 45.500u {vdd/2} 45.502u {vdd/2+0.425} 45.996u {vdd/2+0.425} 45.998u {vdd/2}
+ 46.500u {vdd/2} 46.502u {vdd/2+0.450} 46.996u {vdd/2+0.450} 46.998u {vdd/2}
+ 47.500u {vdd/2} 47.502u {vdd/2+0.475} 47.996u {vdd/2+0.475} 47.998u {vdd/2}
+ 48.500u {vdd/2} 48.502u {vdd/2+0.500} 48.996u {vdd/2+0.500} 48.998u {vdd/2}
+ )
vsn sns 0 pwl(
+ 0 {vdd/2}
+ 8.500u {vdd/2} 8.502u {vdd/2+0.500} 8.996u {vdd/2+0.500} 8.998u {vdd/2}
+ 9.500u {vdd/2} 9.502u {vdd/2+0.475} 9.996u {vdd/2+0.475} 9.998u {vdd/2}
+ 10.500u {vdd/2} 10.502u {vdd/2+0.450} 10.996u {vdd/2+0.450} 10.998u {vdd/2}
+ 11.500u {vdd/2} 11.502u {vdd/2+0.425} 11.996u {vdd/2+0.425} 11.998u {vdd/2}
+ 12.500u {vdd/2} 12.502u {vdd/2+0.400} 12.996u {vdd/2+0.400} 12.998u {vdd/2}
+ 13.500u {vdd/2} 13.502u {vdd/2+0.375} 13.996u {vdd/2+0.375} 13.998u {vdd/2}
+ 14.500u {vdd/2} 14.502u {vdd/2+0.350} 14.996u {vdd/2+0.350} 14.998u {vdd/2}
+ 15.500u {vdd/2} 15.502u {vdd/2+0.325} 15.996u {vdd/2+0.325} 15.998u {vdd/2}
+ 16.500u {vdd/2} 16.502u {vdd/2+0.300} 16.996u {vdd/2+0.300} 16.998u {vdd/2}
+ 17.500u {vdd/2} 17.502u {vdd/2+0.275} 17.996u {vdd/2+0.275} 17.998u {vdd/2}
+ 18.500u {vdd/2} 18.502u {vdd/2+0.250} 18.996u {vdd/2+0.250} 18.998u {vdd/2}
+ 19.500u {vdd/2} 19.502u {vdd/2+0.225} 19.996u {vdd/2+0.225} 19.998u {vdd/2}
+ 20.500u {vdd/2} 20.502u {vdd/2+0.200} 20.996u {vdd/2+0.200} 20.998u {vdd/2}
+ 21.500u {vdd/2} 21.502u {vdd/2+0.175} 21.996u {vdd/2+0.175} 21.998u {vdd/2}
+ 22.500u {vdd/2} 22.502u {vdd/2+0.150} 22.996u {vdd/2+0.150} 22.998u {vdd/2}
+ 23.500u {vdd/2} 23.502u {vdd/2+0.125} 23.996u {vdd/2+0.125} 23.998u {vdd/2}
+ 24.500u {vdd/2} 24.502u {vdd/2+0.100} 24.996u {vdd/2+0.100} 24.998u {vdd/2}
+ 25.500u {vdd/2} 25.502u {vdd/2+0.075} 25.996u {vdd/2+0.075} 25.998u {vdd/2}
+ 26.500u {vdd/2} 26.502u {vdd/2+0.050} 26.996u {vdd/2+0.050} 26.998u {vdd/2}
+ 27.500u {vdd/2} 27.502u {vdd/2+0.025} 27.996u {vdd/2+0.025} 27.998u {vdd/2}
+ 28.500u {vdd/2} 28.502u {vdd/2} 28.996u {vdd/2} 28.998u {vdd/2}
+ 29.500u {vdd/2} 29.502u {vdd/2-0.025} 29.996u {vdd/2-0.025} 29.998u {vdd/2}
+ 30.500u {vdd/2} 30.502u {vdd/2-0.050} 30.996u {vdd/2-0.050} 30.998u {vdd/2}
+ 31.500u {vdd/2} 31.502u {vdd/2-0.075} 31.996u {vdd/2-0.075} 31.998u {vdd/2}
+ 32.500u {vdd/2} 32.502u {vdd/2-0.100} 32.996u {vdd/2-0.100} 32.998u {vdd/2}
+ 33.500u {vdd/2} 33.502u {vdd/2-0.125} 33.996u {vdd/2-0.125} 33.998u {vdd/2}
+ 34.500u {vdd/2} 34.502u {vdd/2-0.150} 34.996u {vdd/2-0.150} 34.998u {vdd/2}
+ 35.500u {vdd/2} 35.502u {vdd/2-0.175} 35.996u {vdd/2-0.175} 35.998u {vdd/2}
+ 36.500u {vdd/2} 36.502u {vdd/2-0.200} 36.996u {vdd/2-0.200} 36.998u {vdd/2}
+ 37.500u {vdd/2} 37.502u {vdd/2-0.225} 37.996u {vdd/2-0.225} 37.998u {vdd/2}
+ 38.500u {vdd/2} 38.502u {vdd/2-0.250} 38.996u {vdd/2-0.250} 38.998u {vdd/2}
+ 39.500u {vdd/2} 39.502u {vdd/2-0.275} 39.996u {vdd/2-0.275} 39.998u {vdd/2}
+ 40.500u {vdd/2} 40.502u {vdd/2-0.300} 40.996u {vdd/2-0.300} 40.998u {vdd/2}
+ 41.500u {vdd/2} 41.502u {vdd/2-0.325} 41.996u {vdd/2-0.325} 41.998u {vdd/2}
+ 42.500u {vdd/2} 42.502u {vdd/2-0.350} 42.996u {vdd/2-0.350} 42.998u {vdd/2}
+ 43.500u {vdd/2} 43.502u {vdd/2-0.375} 43.996u {vdd/2-0.375} 43.998u {vdd/2}
+ 44.500u {vdd/2} 44.502u {vdd/2-0.400} 44.996u {vdd/2-0.400} 44.998u {vdd/2}
+ 45.500u {vdd/2} 45.502u {vdd/2-0.425} 45.996u {vdd/2-0.425} 45.998u {vdd/2}
+ 46.500u {vdd/2} 46.502u {vdd/2-0.450} 46.996u {vdd/2-0.450} 46.998u {vdd/2}
+ 47.500u {vdd/2} 47.502u {vdd/2-0.475} 47.996u {vdd/2-0.475} 47.998u {vdd/2}
+ 48.500u {vdd/2} 48.502u {vdd/2-0.500} 48.996u {vdd/2-0.500} 48.998u {vdd/2}
+ )

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(vcm_fe)
tran 10n 48.99u
linearize v(outp) v(outn) v(inp) v(inn) v(vcm_fe)
set wave = $curplot

* settled values at the end of each phase 2, one row a step
let first = 8
let period = 1u
let dt = 10n
let vid = vector(41)*0
let vop = vid
let von = vid
let vref = vid
let complete = 1
let k = 0
while k lt 41
  let index = floor(((first + k)*period + 980n)/dt + 0.5)
  if index lt length(time)
    let vid[k] = v(inp)[index] - v(inn)[index]
    let vop[k] = v(outp)[index]
    let von[k] = v(outn)[index]
    let vref[k] = v(vcm_fe)[index]
  else
    let complete = 0
  end
  let k = k + 1
end

setplot new
let step = vector(41)
let vid = {$wave}.vid
let vop = {$wave}.vop
let von = {$wave}.von
let vref = {$wave}.vref
let complete = {$wave}.complete
setscale step
if complete = 1
  wrdata ota_steps.txt vid vop von vref
else
  echo "ota_dc: the run ended before the last step, no table written"
end
.endc
