Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.

OTA gain of 38 to 55 dB in the first cut
   The output mirror and the PMOS current sources of the folded cascode left
   saturation, and too much current ran in the output branch. Every stacked device
   now works in weak inversion, PTAT-biased rppd resistors set the headroom, and the
   tail carries 8 uA against 0.5 uA in each output branch.

Output-branch current moving by a factor of two over corners
   Bias mirrors of L = 2 to 4 um followed their drain voltages. They are now 8 um
   long.

Phase margin of 32 to 56 degrees
   Mirror and cascode gates of about 0.5 pF each put a doublet near the unity-gain
   frequency. Smaller mirror and cascode devices and a larger tail ratio moved it
   away. The loop bench reports 74 to 92 degrees over the three corners.

False unity-gain crossing near 100 MHz in the loop bench
   A single voltage injection read the capacitive feedforward path as loop gain.
   The bench now uses two injections at INN and takes the first falling crossing.

Low DC gain reading at ff_hot
   Off-switch leakage at 125 C competed with the bench's 1e12 H DC-feedback
   inductor at 1 mHz. The gain is read at 1 uHz.

Integrator step offset of -2 mV per cycle
   The 1 um OUT-to-Y switch dumped its channel charge on Y. It is 0.6 um wide, so
   its injection on Y balances that of the unity-gain and top-plate switches on X.

VCM disturbed by the parking output
   The VCMP follower's replica hung on the VCM node, so the gate kick of every
   parked top plate reached the OTA's reference and left a tail of 117 to 170 uV.
   The replica now has a divider of its own, and VCM carries only the OTA's input
   and its 1 pF decoupling. VCM now moves by 0.4 to 0.6 uV between the ends of
   successive half cycles (vcm bench, every corner). VCMP itself still moves by
   150 to 190 uV, which costs nothing, because the parked plate is sampled again at
   X and the comparator's threshold only shifts the integrator state.

Integrator steps that stall at ss_cold with four Cd cycles in a row
   The OUT-to-Y NMOS switch stops conducting near 0.65 V at ss_cold, 1.14 V,
   -40 C. A running converter only integrates Cd while Y is below the threshold, so
   Y peaks near VCM + alpha*dVBE*Cu/Cint, about 0.59 V at ss_cold, which the switch
   passes. The switch stays NMOS, because a p+ diffusion on Y leaks at 125 C.
