#!/usr/bin/env bash
# Hand-run set-up
# Writes build/hand/: a header per corner and ngspice's start-up file (one thread, as in
# signoff's runs). Then: SPICE_USERINIT_DIR=build/hand ngspice -b deck.sp
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/hand
for c in tt_027C_1v80 ss_105C_1v71 ff_n40C_1v89 ss_n40C_1v71 ff_105C_1v71 ss_027C_1v80 ff_027C_1v80 ff_105C_1v89 ss_105C_1v71_rclow ff_n40C_1v89_rchigh; do bash bench/hand/header.sh $c > build/hand/$c.spice; done
cp bench/hand/spiceinit build/hand/.spiceinit
