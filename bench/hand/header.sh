#!/usr/bin/env bash
# Model header for hand runs
# One corner of signoff/cirlock.limits.toml, for decks run by hand while designing (signoff
# writes its own header for its runs: $SIGNOFF_HEADER).
# Usage: bench/hand/header.sh CORNER > FILE   (CORNER: tt_027C_1v80, ss_105C_1v71, ff_n40C_1v89)
# Crossed corners, for hand runs only (doc/crossed_corners.md, Cirlock design review D1; signoff
# runs the three above): ss_n40C_1v71 slow and cold, ff_105C_1v71 and ff_105C_1v89 fast and hot,
# ss_027C_1v80 and ss_105C_1v71_rclow slow transistors with low passives, ff_027C_1v80 and
# ff_n40C_1v89_rchigh fast transistors with high passives.
set -euo pipefail
c=${1:?corner}
k=$PDK_ROOT/sky130A/libs.tech/combined
case $c in
  tt_027C_1v80) p=tt; rc=res_typical__cap_typical; r=nom; cp=nom; t=27; v=1.8 ;;
  ss_105C_1v71) p=ss; rc=res_high__cap_high; r=high; cp=high; t=105; v=1.71 ;;
  ff_n40C_1v89) p=ff; rc=res_low__cap_low; r=low; cp=low; t=-40; v=1.89 ;;
  ss_n40C_1v71) p=ss; rc=res_high__cap_high; r=high; cp=high; t=-40; v=1.71 ;;
  ff_105C_1v71) p=ff; rc=res_low__cap_low; r=low; cp=low; t=105; v=1.71 ;;
  ff_105C_1v89) p=ff; rc=res_low__cap_low; r=low; cp=low; t=105; v=1.89 ;;
  ss_105C_1v71_rclow) p=ss; rc=res_low__cap_low; r=low; cp=low; t=105; v=1.71 ;;
  ff_n40C_1v89_rchigh) p=ff; rc=res_high__cap_high; r=high; cp=high; t=-40; v=1.89 ;;
  ss_027C_1v80) p=ss; rc=res_low__cap_low; r=low; cp=low; t=27; v=1.8 ;;
  ff_027C_1v80) p=ff; rc=res_high__cap_high; r=high; cp=high; t=27; v=1.8 ;;
  *) echo "header.sh: unknown corner $c" >&2; exit 2 ;;
esac
cat <<HDR
* $c (hand-run header, bench/hand/header.sh)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $k/continuous/parameters_fet_$p.spice
.include $k/continuous/parameters_res_$r.spice
.include $k/continuous/parameters_cap_$cp.spice
.include $k/continuous/models_global.spice
.include $k/continuous/models_fet.spice
.include $k/continuous/models_bjt.spice
.include $k/continuous/models_diodes.spice
.include $k/continuous/models_resistors.spice
.include $k/continuous/models_capacitors.spice
* the kit's standard cells (the slicer's trim decode)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $k/corners/$p.spice
.include $k/corners/$p/specialized_cells.spice
.include $k/rescap/$rc.spice
.include $k/rescap/${rc}__lin.spice
.option seed=1
.temp $t
.param vdd=$v
HDR
