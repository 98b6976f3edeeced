#!/usr/bin/env bash
# Run one block deck at one corner, in its own folder under build/blocks/.
# Usage: benches/blocks/run.sh benches/blocks/DECK.sp [CORNER]
# The folder gets header.spice (kit models at CORNER, the kit's sky130_fd_sc_hd SPICE and every
# block, the ring from build/layout, with the ring's bench load) and a copy of the deck, which
# includes header.spice; ngspice runs there in batch mode and its log is run.log. Exits
# non-zero when ngspice fails or prints an error.
set -euo pipefail
deck=${1:?usage: run.sh DECK [CORNER]}
corner=${2:-tt_025C_1v80}
root=$(cd "$(dirname "$0")/../.." && pwd)
export ROOT="$root"
name=$(basename "$deck" .sp)
dir="$root/build/blocks/${name}_${corner}"
rm -rf "$dir"; mkdir -p "$dir"
python3 "$root/benches/corner_header.py" "$corner" > "$dir/header.spice"
echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> "$dir/header.spice"
# every block, the drawn ring as its merged extraction
python3 "$root/benches/corner_header.py" --block ring pg refbuf ppi bbpd div8 outbuf bias |
  sed 's/^/.include /' >> "$dir/header.spice"
echo ".include $root/spice/tiavo_ring_load.sp" >> "$dir/header.spice"
# the deck names no models or blocks itself (as signoff wants): the header goes in after its title line
{ head -n 1 "$deck"; echo ".include header.spice"; tail -n +2 "$deck"; } > "$dir/deck.sp"
cp "$root/spice/spiceinit" "$dir/.spiceinit"
cd "$dir"
rc=0
ngspice -b deck.sp > run.log 2>&1 || rc=$?
if [ $rc -ne 0 ] || grep -qiE '^(error|.*fatal)|simulation interrupted|no such vector|measure.*failed' run.log; then
  echo "run.sh: $name at $corner failed (rc=$rc); see $dir/run.log" >&2
  grep -iE 'error|fatal|failed' run.log | head -20 >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ += ' run.log || true
