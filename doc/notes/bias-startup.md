# bias: the start-up device was too weak for the ring's mirror load

**Failure.** With the start-up device MNST at w 0.42 l 1, and the bias enabled together with
the ring at 0.5 ns (fast = 1, so the ring's mirror gates hang on vbn/vbp directly), vbn had
reached 20 mV after 12 ns: the ring deck found no oscillation at any code (typical).

**Fix.** MNST w 1 l 0.15, which pulls the PMOS gate line (several pF with the ring) low in a
few ns; the weak long pull-up of the start-up inverter keeps st at 3 to 7 mV in operation.
In the decks the bias is enabled from t = 0 and the ring released afterwards, as the
sequencer does (BIAS before CAL); bias_settle.sp measures the start from en.
