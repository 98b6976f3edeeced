# rtl: the d_cosim logic took none of its register writes

**Failure.** In one whole sign-off run the loop bench's logic ignored every register write
at all three corners: the DAC held its reset code 512 and the PPI was never enabled. Four
later builds of the same tree took the writes at 120 ns. The failing run's library and
build log were not kept, so the run itself could not be examined.

**What a library built with the installed shim does.** ngspice's stock
`verilator_shim.cpp` addresses port bits with an `int` shift. Built with it, `din[32]`
(reg_we) is written into `din[0]` (ref_clk), a write to `din[31]` sets or clears bits
63..31 (so reg_we follows reg_wdata[15]), and `dout` bits 32 and up are read from the
wrong bits. Such a library was built here on purpose and run through
`benches/blocks/cosim_smoke.sp`. No write was taken, nothing was acquired, and the deck
printed `smoke_failures = 9`. That is the failure above, on every corner at once, because
all corners load the same library.

**How a build can end up with it.** vlnggen compiles the first `verilator_shim.cpp` on
ngspice's `sourcepath` that it accepts, and falls back to the installed one without a
message. The patched copy is placed first by a `.spiceinit` in the build folder. Three
routes to the fallback were examined:
- vlnggen treats a file handle of 0 as "not found" (`if $fh > 0`), and ngspice's `fopen`
  returns the operating system's descriptor. With stdin closed, a two-line script got
  handle 0 for its first file. In vlnggen that first file is `Vlng.h`, which keeps
  descriptor 0, so the shim search itself still passed in the trial with stdin closed.
- The `.spiceinit` in the current folder is read whatever `HOME` holds (tried with `HOME`
  unset, empty and holding its own `.spiceinit`).
- The library rule did not depend on the shim source, and nothing checked the library
  after it was built. A copy of a tree with its timestamps kept keeps whatever library it
  had.

The route taken in the failing run is not known.

**Other faults found on the way.**
- The stock shim creates its `VerilatedContext` in a `std::unique_ptr` inside
  `Cosim_setup`, so the context is freed on return while the model keeps a pointer to it.
  In this model the freed context is read only on debug and error paths, so it is not
  shown to cause the failure. It is fixed all the same.
- With Verilator's default zero start, the asynchronous reset sees no edge at time 0, and
  every output is 0 (ring_en and bias_en low) until the first REF rising edge. Built with
  `--x-initial-edge`, the reset acts at d_cosim's first evaluation. A deck whose first
  REF edge comes at 5 ns read ring_en, bias_fast and dac[9] high at 2 ns with the flag
  and low without it.

**Fix.** `make -C rtl cosim` now:
- patches the shim for 64-bit shifts and a context that lives as long as the model;
- runs vlnggen with stdin from `/dev/null`, and Verilator with `--x-assign 0
  --x-initial 0 --x-initial-edge`, so the start state does not depend on run-time
  settings;
- fails unless `Vlng.mk` shows that the patched shim was compiled;
- rebuilds when the sources, the smoke deck, the Makefile or the installed shim change;
- runs the smoke deck in `build/rtl/smoke/` (a folder other than the build folder) right
  after building. The deck reads six registers back through `reg_rdata` in `dout`, checks
  a refused write in STATUS, the reset outputs, the pointer's acquisition and walk, the
  spread steps and the final DAC code. Unless it prints `smoke_failures = 0`, the library
  is deleted and the build fails.

The library built by the stock shim fails this check, and the one built by the Makefile
passes it. A whole sign-off run with the new build has not been made.
