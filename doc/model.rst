Receiver model (not built yet)
==============================

The model will compute HR3 and conversion gain of the receiver from 0.5 to 1.5 GHz over a
population of 1,000 mismatch samples, in Python. It builds the effective LO of each
first-stage path from the Fourier coefficients of its conduction windows, applies LNA gain
and phase mismatch, switch and baseband gain errors and the summing weights, and takes its
sigmas from block Monte Carlo decks run at the same corner.

Conduction windows
------------------
The LNA output is a current source. When one path on an LNA node opens and the next closes
a few picoseconds later, the charge that the LNA puts on the node in that gap goes to the
next path. A path's window therefore runs from the previous path's turn-off to its own
turn-off wherever a gap exists, and from its own turn-on where the two paths overlap. Each
edge is taken from the switch gates as driven, with the LNA output impedance on the node.

Checks
------
- The model is compared with the transistors with a single edge moved (one turn-on alone,
  then one turn-off alone), at ss_cold and fLO = 1.5 GHz, since moving a whole phase moves
  both edges and gives the same worst-output error under either window rule.
- An ideal stage has no third harmonic, the fundamental matches its closed form, flipping
  one LNA's polarity ruins the rejection, a worst-case picker gives the same answer in
  either order, and a garbled simulator output fails.
