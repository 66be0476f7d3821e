#!/bin/sh
# Builds the mux flop on the layout engine of 62398c0 and prints where its routing runs out.

commit=62398c0

fail() {
  echo "mux_routing: $*" >&2
  exit 1
}

if [ $# -ne 1 ]; then
  echo "usage: $0 SCRATCH_FOLDER" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd) || fail "can't find the folder of this script"
repository=$(git -C "$here" rev-parse --show-toplevel) || fail "$here is not inside a git repository"
python=${PYTHON:-$repository/.venv/bin/python}
[ -x "$python" ] || fail "no Python at $python (set PYTHON to one with gdstk, networkx and klayout)"
[ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set, and the rule table is checked against the kit there"

# fresh clone of the old engine
mkdir -p "$1" || fail "can't make $1"
scratch=$(cd "$1" && pwd) || fail "can't enter $1"
source="$scratch/src"
[ ! -e "$source" ] || fail "$source already exists; give a scratch folder without it"
git clone -q "$repository" "$source" || fail "cloning $repository into $source failed"
git -C "$source" checkout -q "$commit" || fail "commit $commit can't be checked out in the clone"
git -C "$source" apply "$here/mux_routing.patch" || fail "mux_routing.patch does not apply to $commit"

# the clone, not an installed copy, must be the package that runs
found=$(cd "$source" && PYTHONPATH="$source" "$python" -c 'import sg13seq; print(sg13seq.__file__)') \
  || fail "$python can't import sg13seq from the clone"
case "$found" in
  "$source"/*) ;;
  *) fail "sg13seq resolves to $found, not to the clone in $source" ;;
esac

# the probe, two workers
start=$(date +%s)
cd "$source" || fail "can't enter $source"
PYTHONPATH="$source" "$python" -m sg13seq.layout.congestion --workers 2 \
  || fail "the probe run failed or did not reproduce the recorded outcome"
echo "probe run on $(git -C "$source" rev-parse --short HEAD) with mux_routing.patch: $(( $(date +%s) - start )) s"
