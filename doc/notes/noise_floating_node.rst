Floating diffusion in the noise deck
====================================

The read-noise deck holds the pixel at its reset level with the reset device off. In the
operating point, the junctions' gmin pulled the floating diffusion down, and the follower was
biased far from its real level. A noiseless 1 Gohm resistor from a source at VDD33 now holds the
diffusion, and the deck says why beside it.
