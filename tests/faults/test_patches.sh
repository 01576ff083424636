#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_patches.sh : every planted fault still applies to the project
# ------------------------------------------------------------------------------

# Each patch in tests/faults/ is tried with patch -p1 --dry-run on a fresh
# copy of the project's tracked files, so a change to a file that a patch
# touches shows here and not first in sign-off's faults check.

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"

# ---- tools ---------------------------------------------------------------------

command -v patch >/dev/null || abort "patch is not on PATH"
command -v git >/dev/null || abort "git is not on PATH"

shopt -s nullglob
patches=("$root"/tests/faults/*.patch)
[ "${#patches[@]}" -gt 0 ] || abort "no patch in $root/tests/faults"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# The tracked files as they stand in the work tree, edits included.
copy() {
    rm -rf "$work/copy"
    mkdir -p "$work/copy"
    (cd "$root" && git ls-files -z --cached --others --exclude-standard) |
        (cd "$root" && xargs -0 cp --parents -t "$work/copy" 2>/dev/null)
}

# ---- cases ---------------------------------------------------------------------

for file in "${patches[@]}"; do
    name=$(basename "$file")
    copy
    if ! head -n 5 "$file" | grep -qi 'deliberate test bug'; then
        printf 'FAIL  %-34s %s\n' "$name" "its first lines do not say 'deliberate test bug'"
        failed=$((failed + 1))
    elif (cd "$work/copy" && patch -p1 --dry-run --force < "$file") > "$work/out" 2>&1; then
        printf 'PASS  %-34s %s\n' "$name" "applies with patch -p1"
        passed=$((passed + 1))
    else
        printf 'FAIL  %-34s %s\n' "$name" "does not apply with patch -p1"
        sed 's/^/      | /' "$work/out"
        failed=$((failed + 1))
    fi
done

# ---- result --------------------------------------------------------------------

finish
