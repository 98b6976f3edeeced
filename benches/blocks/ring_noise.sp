Tiavo ring, bias and reference buffer noise at frozen bias points
* ============================================================================================
* ring_noise.sp   device noise of the ring, bias and reference buffer
* ============================================================================================
* Run by model/rj_budget.py three times (ring, bias, reference buffer). It puts the kit
* header, the kit cells and the blocks after this title line, and writes the circuit and its
* analyses beside it in rj_noise_<part>.spice, which takes the place of rj_noise.spice.
* Ring: a copy of tiavo_ring with its rails brought out. Every ph node and both rails are held
* through 1 ohm at their voltage at one instant of the running cycle, so the drain current
* noise of each device flows into the 1 ohm of its node; .noise across that resistor gives
* it, device by device, thermal and flicker apart. Bias: tiavo_bias into the held ring's mirrors,
* with its filters in (as in lock) and then bypassed; its output is the ring's frequency
* noise through the ring's measured gains to vbn and vbp. Reference buffer: its two stages held as the ring's
* nodes are, at the instant each crosses mid-rail on a rising REF edge.
* The default sparse solver is used: KLU breaks .noise.
.include rj_noise.spice
.end
