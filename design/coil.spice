* coil.spice: lumped model of an off-core coil (not a drawn block).
*
* The specification gives each coil by its inductance and its quality factor at the carrier, f0 = 2.4 GHz:
* Q = 16 for the series coils and the balun, Q = 30 for the DC-feed choke. At f0 the coil is
*     Z(f0) = R0 + j w0 L,   R0 = w0 L / Q,   w0 = 2 pi f0.
* Its DC resistance is set by kdc = Rdc / R0:
*   kdc = 1   the same R at DC as at f0 (in effect one series resistor). Lower DC current, so conservative for output
*             power and efficiency; the pa bench uses it.
*   kdc < 1   skin and proximity effect make the RF resistance higher than the DC one. A ladder keeps Z(f0)
*             exactly as above and gives the lower DC resistance Rdc = kdc R0, so more DC reaches the drains:
*             conservative for peak drain stress. The burst bench uses kdc = 0.4, a lower bound for a thick
*             top-metal spiral at 2.4 GHz (Rac/Rdc = 2.5).
* Ladder: Rdc + j w L1 + (j w L2 || R2), with x = w0 L2 / R2 = 0.5 at f0:
*     R2 = (1 - kdc) R0 (1 + x^2) / x^2 + Reps,   L2 = x R2 / w0,   L1 = L - L2 / (1 + x^2)
* which gives Re Z(f0) = Rdc + R2 x^2/(1+x^2) = R0 (+ 0.2 Reps) and Im Z(f0) = w0 (L1 + L2/(1+x^2)) = w0 L.
* Reps = 1 mohm keeps the branch finite at kdc = 1, where it adds 0.2 mohm at f0 (the ladder then is Rs = R0
* in series with L). One netlist serves every kdc: the sign-off tool does not keep .if blocks.
* Mutual coupling between neighbouring coils is not modelled (a known limit of a lumped model).
.subckt coil a b L=1n Q=16 kdc=1 f0=2.4e9
.param w0 = {2*3.14159265358979*f0}
.param r0 = {w0*L/Q}
.param xk = 0.5
.param r2 = {(1-kdc)*r0*(1+xk*xk)/(xk*xk) + 1e-3}
.param l2 = {xk*r2/w0}
.param l1 = {L - l2/(1+xk*xk)}
Rs a m {kdc*r0}
L1 m n {l1}
L2 n b {l2}
R2 n b {r2}
.ends coil
