#!/usr/bin/env bash
# Planted fault on a copy: copies bench/ and spice/ to DEST, links the hand headers and the venv,
# and applies PATCH there (patch -p1). The repository itself is never patched.
# Usage: tests/faults/apply.sh tests/faults/NAME.patch DEST
set -euo pipefail
patch_file=$(realpath "${1:?patch}")
dest=${2:?destination folder}
root=$(cd "$(dirname "$0")/../.." && pwd)
case "$(realpath -m "$dest")" in "$root"|"$root"/spice*|"$root"/bench*) echo "apply.sh: $dest is the repository itself" >&2; exit 2 ;; esac
rm -rf "$dest"
mkdir -p "$dest/build"
cp -r "$root/bench" "$root/spice" "$dest/"
ln -s "$root/build/hand" "$dest/build/hand"
ln -s "$root/build/venv" "$dest/build/venv"
patch -p1 -d "$dest" < "$patch_file"
echo "apply.sh: $(basename "$patch_file") applied in $dest"
