* lf bench: loop-filter transimpedance and element values from an AC analysis
*
* A 1 A AC current drives the filter input (the pump node); the output
* (vtune) is left unloaded, so C3 here is the drawn capacitor alone (the
* oscillator's varactor adds to it in the loop).  Zf = V(out)/Iin.
* Element values come from node voltages (Iin = 1):
*   tau1 = R1 C1 = Im(V(in)/V(n1)) / w      (R1-C1 divider)
*   tau3 = R3 C3 = Im(V(in)/V(out)) / w     (R3-C3 divider)
*   Ctot = C1 + C2 + C3 = -1 / (w Im(V(in)))  at 1 kHz
*   KCL at 10 MHz: C2 V(in) + C1 V(n1) + C3 V(out) = 1/(j w)
* which, with Ctot, is three real linear equations in C1, C2, C3 (solved
* by Cramer's rule below).  Zero and poles of Zf = (1 + s tau1)/(s D(s)),
* D = Ctot + s D1 + s^2 D2, D1 = tau1 (C2 + C3) + tau3 (C1 + C2),
* D2 = C2 tau1 tau3.

vsup vdd 0 {vdd}
iin 0 in dc 0 ac 1
xlf in out 0 lf
* dc path for the operating point only (1 Tohm, a bench element)
rdc in 0 1e12

.option method=trap

.control
set num_threads=1
option method=trap
ac lin 1 1e3 1e3
let ctot = -1 / (2*pi*1e3*imag(v(in)))
let ctot_v = ctot
setplot ac1
ac lin 1 10e6 10e6
let w = 2*pi*10e6
let vi = v(in)
let vn = v(xlf.n1)
let vo = v(out)
let tau1 = imag(vi/vn) / w
let tau3 = imag(vi/vo) / w
* rows: [Re vn, Re vi, Re vo] x = 0; [Im vn, Im vi, Im vo] x = -1/w; [1 1 1] x = ctot
let a11 = real(vn)
let a12 = real(vi)
let a13 = real(vo)
let a21 = imag(vn)
let a22 = imag(vi)
let a23 = imag(vo)
let b1 = 0
let b2 = -1/w
let b3 = ac1.ctot_v
let det = a11*(a22*1 - a23*1) - a12*(a21*1 - a23*1) + a13*(a21*1 - a22*1)
let c1 = (b1*(a22 - a23) - a12*(b2 - a23*b3) + a13*(b2 - a22*b3)) / det
let c2 = (a11*(b2 - a23*b3) - b1*(a21 - a23) + a13*(a21*b3 - b2)) / det
let c3 = (a11*(a22*b3 - b2) - a12*(a21*b3 - b2) + b1*(a21 - a22)) / det
let r1 = tau1 / c1
let r3 = tau3 / c3
let d1 = tau1*(c2 + c3) + tau3*(c1 + c2)
let d2 = c2*tau1*tau3
let disc = d1*d1 - 4*d2*b3
let fz = 1/(2*pi*tau1)
let fp2 = (d1 - sqrt(disc)) / (2*d2) / (2*pi)
let fp3 = (d1 + sqrt(disc)) / (2*d2) / (2*pi)
setplot ac1
ac lin 3 125e6 375e6
let zf = mag(v(out))
let zf1 = zf[0]
let zf2 = zf[1]
let zf3 = zf[2]
let ok = (ac2.det ne 0) & (ac2.disc gt 0) & (ac2.c1 gt 0) & (ac2.c2 gt 0) & (ac2.c3 gt 0)
if ok
  let r1k = ac2.r1/1e3
  let c1p = ac2.c1*1e12
  let c2p = ac2.c2*1e12
  let r3k = ac2.r3/1e3
  let c3p = ac2.c3*1e12
  let ctp = ac1.ctot_v*1e12
  let fzm = ac2.fz/1e6
  let fp2m = ac2.fp2/1e6
  let fp3m = ac2.fp3/1e6
  echo "r1_kohm = $&r1k"
  echo "c1_pf = $&c1p"
  echo "c2_pf = $&c2p"
  echo "r3_kohm = $&r3k"
  echo "c3_pf = $&c3p"
  echo "ctot_pf = $&ctp"
  echo "fz_mhz = $&fzm"
  echo "fp2_mhz = $&fp2m"
  echo "fp3_mhz = $&fp3m"
  echo "zf1_ohm = $&zf1"
  echo "zf2_ohm = $&zf2"
  echo "zf3_ohm = $&zf3"
else
  echo "lf bench: element extraction failed"
  quit 1
end
quit 0
.endc
.end
