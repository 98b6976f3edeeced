#!/usr/bin/env bash
# ============================================================================
# crossings.sh : each block's shortest deck at the corner crossings
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/crossings

corners=(ss_n40C_1v71 ff_125C_1v71 ss_025C_1v80_rclow ff_025C_1v80_rchigh sf_n40C_1v89 fs_125C_1v71)
decks=(
  benches/ring.sp
  benches/ring_start.sp
  benches/blocks/pg_width.sp
  benches/blocks/pg_idle.sp
  benches/blocks/refbuf_tree.sp
  benches/blocks/ppi_decode.sp
  benches/blocks/div8_count.sp
  benches/blocks/outbuf_duty.sp
  benches/blocks/bbpd_sign.sp
  benches/blocks/bias_settle.sp
)

# one run: header and deck as benches/blocks/run.sh writes them, in a folder of its own
if [ "${1:-}" = --one ]; then
  deck=$2 corner=$3
  dir=$out/$(basename "$deck" .sp)_$corner
  rm -rf "$dir"; mkdir -p "$dir"
  {
    python3 "$root/benches/corner_header.py" "$corner"
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    python3 "$root/benches/corner_header.py" --block ring pg refbuf ppi bbpd div8 outbuf bias |
      sed 's/^/.include /'
    echo ".include $root/spice/tiavo_ring_load.sp"
  } > "$dir/header.spice"
  { head -n 1 "$root/$deck"; echo ".include header.spice"; tail -n +2 "$root/$deck"; } > "$dir/deck.sp"

  # the exit code goes to a file, so that xargs carries on after a failed run
  cp "$root/spice/spiceinit" "$dir/.spiceinit"
  cd "$dir"
  rc=0
  ROOT=$root OMP_NUM_THREADS=1 /usr/bin/time -f "%U %S %e" -o time.txt \
    ngspice -b deck.sp > run.log 2>&1 || rc=$?
  echo "$rc" > rc.txt
  echo "$(date +%T) $deck $corner exit $rc"
  exit 0
fi

# all runs, two ngspice at a time
rm -rf "$out"; mkdir -p "$out"
start=$(date +%s)
for deck in "${decks[@]}"; do
  for corner in "${corners[@]}"; do
    echo "$deck $corner"
  done
done | xargs -P 2 -n 2 bash "$0" --one
wall=$(( $(date +%s) - start ))

# summary: status, CPU time and the printed figures of every run
# A meas that falls outside its window prints an "Error: measure" line while the deck goes
# on without that figure, so only other error lines count as a failed run.
nfail=0
{
  echo "# make crossings: ${#decks[@]} decks x ${#corners[@]} crossings, $wall s wall, two runs at a time"
  for deck in "${decks[@]}"; do
    for corner in "${corners[@]}"; do
      dir=$out/$(basename "$deck" .sp)_$corner
      rc=$(cat "$dir/rc.txt" 2>/dev/null || echo none)
      cpu=$(awk 'END {printf "%.0f", $1 + $2}' "$dir/time.txt" 2>/dev/null || echo "?")
      errors=$(grep -iE '^(error|.*fatal)|simulation interrupted|no such vector|measure.*failed' \
               "$dir/run.log" 2>/dev/null | grep -vE '^Error: measure +[^ ]+ +.*out of interval' || true)
      status=ok
      if [ "$rc" != 0 ]; then
        status="failed (ngspice exit $rc)"
      elif ! grep -q "Simulation executed from .control section" "$dir/run.log"; then
        status="failed (.control did not run through)"
      elif [ -n "$errors" ]; then
        status="failed (error lines in run.log)"
      fi
      [ "$status" = ok ] || nfail=$((nfail + 1))
      echo
      echo "[$(basename "$deck") $corner] $status, $cpu s CPU"
      [ -z "$errors" ] || echo "$errors" | head -5 | sed 's/^/! /'
      grep -E '^[a-z][a-z_0-9]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$' "$dir/run.log" || true
    done
  done
} > "$out/summary.txt"

echo "crossings: $nfail failed run(s) of $(( ${#decks[@]} * ${#corners[@]} )), $wall s; see $out/summary.txt"
[ "$nfail" -eq 0 ]
