# cosim: the build took the installed shim in a folder with a capital letter

**Failure.** `make cosim` in a clone under a folder whose path holds a capital letter (any
`mktemp -d` folder) stopped with "built with the wrong shim". Its guard was right: vlnggen
had compiled the installed `verilator_shim.cpp`, not the patched copy.

**Cause.** The build's `.spiceinit` put the patched shim first on ngspice's `sourcepath`
with `set`, and ngspice's `set` lower-cases its value. The lower-cased folder does not
exist, so vlnggen found the shim further down the path, in the installed scripts.

**Fix.** The `.spiceinit` uses `setcs`, which keeps the case. vlnggen's work folder is now
`build/rtl/Vl/`, so every build runs through a path with a capital letter. With `set` in
place of `setcs` the build in `build/rtl/Vl/` stops on the guard ("built with the wrong
shim"); with `setcs` it builds and the smoke deck passes (`make -C rtl cosim`).
