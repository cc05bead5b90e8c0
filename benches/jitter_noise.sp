* Seeded noise sources of the ring's transient-noise check, placed before the impulse-sensitivity deck

* Run values, which the noise check sets after these defaults
.param ring_sigma=1u ring_hold=24p

* White device noise into every stage node, a Gaussian value held for ring_hold. The control block
* seeds the values with setseed, because the corner header's own seed option comes first and wins.
Inoise_p1 0 p1 trrandom(2 {ring_hold} 0 {ring_sigma} 0)
Inoise_n1 0 n1 trrandom(2 {ring_hold} 0 {ring_sigma} 0)
Inoise_p2 0 p2 trrandom(2 {ring_hold} 0 {ring_sigma} 0)
Inoise_n2 0 n2 trrandom(2 {ring_hold} 0 {ring_sigma} 0)
Inoise_p3 0 p3 trrandom(2 {ring_hold} 0 {ring_sigma} 0)
Inoise_n3 0 n3 trrandom(2 {ring_hold} 0 {ring_sigma} 0)

* The feed's noise current into iring, a PWL of a seeded series shaped to the feed's .noise density
.include jitter_noise_feed.sp
