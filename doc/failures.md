# Design failures

Each entry names what failed, why, and what was done about it.

## Band-pass output distortion from the output mirror pole

The first whole-chain THD run at the Q = 3 code gave 1.97 % (tt), 1.87 % (slow) and 2.07 % (fast), almost all
second harmonic, and the band-pass gain at f0 was about 14 % low. The integrator node N1 carried only 0.08 %
HD2 and a DC sweep of OTA1 into the output mirror was linear, so the distortion was dynamic. The first output
mirror had ten W = 30 um, L = 10 um copies on its gate line (several pF), driven only by the input device's
transconductance at 0.1 to 0.3 uA. Its pole sat near f0 and moved with the signal current.

Fix: the output mirror is redrawn with a buffered gate line and smaller units at a larger overdrive (see the
output mirror block notes).

## Integrator reset too heavy for the VCM buffer

The first bias block drove VCM from a buffer that could source about 0.2 uA. In power-down VCM is pulled to
VSS, and the integrator reset ties N1, N2 and the parked capacitor units (about 30 pF) to VCM, so on wake VCM
could not reach 1.6 V within the 8 us bias phase.

Fix: a class-AB VCM output stage with a small quiescent current.

## Sequencer transient stops with "timestep too small"

Transients of the sequencer netlist (sg13g2 stdcells on transistors) stopped at clock edges with
"Timestep too small ... trouble with node clk" at every corner, after 2 to 30 us. A single flip-flop ran clean,
but a ring of 28 flip-flops on one clock failed the same way.
