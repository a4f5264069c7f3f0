#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT.spice" >&2
  exit 2
fi

output=$1
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$kit/spice/sg13g2_stdcell.spice

for file in "$liberty" "$cells"; do
  if [ ! -s "$file" ]; then
    echo "$0: missing $file" >&2
    exit 1
  fi
done

# abc writes its temporary files under TMPDIR
export TMPDIR=/tmp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the extra opt_merge shares the reset inverters that dfflibmap adds per flop
if ! yosys -q -l "$work/yosys.log" -p "
  read_liberty -lib $liberty
  read_slang $root/rtl/gosmix_seq.sv --top gosmix_seq
  hierarchy -check -top gosmix_seq
  synth -top gosmix_seq -flatten
  dfflibmap -liberty $liberty
  opt_merge
  opt_clean
  abc -liberty $liberty
  opt_merge -share_all
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean
  check -assert -noinit
  write_json $work/gosmix_seq.json
"; then
  tail -n 40 "$work/yosys.log" >&2
  exit 1
fi

mkdir -p "$(dirname "$output")"
python3 "$root/flow/seq_spice.py" "$work/gosmix_seq.json" "$cells" "$work/gosmix_seq.spice" \
  --top gosmix_seq --generator flow/synth_seq.sh
mv "$work/gosmix_seq.spice" "$output"
