#!/usr/bin/env bash
# Writes the ngspice start-up file of a design run folder: one thread, the kit's compiled models.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
cat > "$1/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $pdk/psp103.osdi
osdi $pdk/psp103_nqs.osdi
osdi $pdk/r3_cmc.osdi
osdi $pdk/mosvar.osdi
setcs sourcepath = ( \$sourcepath $root )
INIT
