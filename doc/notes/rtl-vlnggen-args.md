# rtl: `ngspice vlnggen` took Verilator's options as its own, and named the library ".so"

**Failure.** `ngspice vlnggen --top-module tiavo_cosim -Wall ...` printed
"unrecognized option" for each Verilator option and, for `-Wno-fatal`, opened a log file
named `-fatal`; Verilator then ran without them. With the options gone, the build wrote a
hidden file `.so` in the build folder and no `tiavo_cosim.so`.

**Cause.** ngspice parses its command line before handing the rest to the script, so
options meant for Verilator must follow `--`. vlnggen names its output after the first
argument ending in `.v`; the sources are `.sv`, so the base name is empty.

**Fix.** The Makefile runs `ngspice -- vlnggen <Verilator options> <sources>` and moves
`.so` to `build/rtl/tiavo_cosim.so`, failing when no `.so` was written (vlnggen itself exits
0 on a failed build, so its exit status is not trusted).
