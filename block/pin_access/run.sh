#!/usr/bin/env bash
# Pin-access probe: routes a 24-flop shift register of each cell with OpenROAD.
# Usage: run.sh [-u PERCENT[,PERCENT...]] [-i ITERATIONS] [-t SECONDS] SCRATCH CELL [CELL ...]
# A CELL is a cell name, or the path of a LEF file named after its cell.

set -u

here=$(cd "$(dirname "$0")" && pwd)
repository=$(cd "$here/../.." && pwd)

utilisations=70
end_iteration=20
time_limit=3600

usage() {
  echo "usage: $0 [-u PERCENT[,PERCENT...]] [-i ITERATIONS] [-t SECONDS] SCRATCH CELL [CELL ...]" >&2
  exit 2
}

fail() {
  echo "pin_access: FAIL: $*" >&2
  exit 1
}

check() {
  [[ ${value[$1]:-} =~ $2 ]] || fail "$cell at $percent %: $result has no valid $1 (${value[$1]:-missing})"
}

while getopts "u:i:t:" option; do
  case $option in
    u) utilisations=${OPTARG//,/ } ;;
    i) end_iteration=$OPTARG ;;
    t) time_limit=$OPTARG ;;
    *) usage ;;
  esac
done
shift $((OPTIND - 1))
[ $# -ge 2 ] || usage
scratch=$1
shift

# tools, platform and arguments
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
platform=$FLOW_HOME/platforms/ihp-sg13g2
for file in lef/sg13g2_tech.lef lef/sg13g2_stdcell.lef make_tracks.tcl fastroute.tcl; do
  [ -f "$platform/$file" ] || fail "platform file $platform/$file is missing"
done
for tool in openroad timeout getconf; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
for percent in $utilisations; do
  [[ $percent =~ ^[1-9][0-9]$ ]] || fail "utilisation $percent is not a percentage from 10 to 99"
done
[[ $end_iteration =~ ^[1-9][0-9]*$ ]] || fail "iteration cap $end_iteration is not a positive number"
[[ $time_limit =~ ^[1-9][0-9]*$ ]] || fail "time limit $time_limit is not a positive number of seconds"
mkdir -p "$scratch" || fail "cannot create $scratch"
scratch=$(cd "$scratch" && pwd)

whole='^[0-9]+$'
seconds='^[0-9]+\.[0-9]$'
format='%-18s %5s %9s %-14s %10s %10s %14s %14s\n'
table=$(printf "$format" cell util no_access pins violations iterations "pa_wall/cpu_s" "drt_wall/cpu_s")

declare -A value
for argument in "$@"; do
  cell=$(basename "$argument" .lef)
  cell_lef=""
  if [[ $argument == *.lef ]]; then
    [ -f "$argument" ] || fail "LEF file $argument is missing"
    cell_lef=$(cd "$(dirname "$argument")" && pwd)/$(basename "$argument")
  elif [ -f "$repository/lef/$cell.lef" ]; then
    cell_lef=$repository/lef/$cell.lef
  elif ! grep -q "^MACRO $cell\$" "$platform/lef/sg13g2_stdcell.lef"; then
    fail "$cell is neither in lef/ nor in the kit's cell LEF"
  fi

  for percent in $utilisations; do
    run=$scratch/${cell}_u$percent
    rm -rf "$run"
    mkdir -p "$run" || fail "cannot create $run"
    echo "pin_access: $cell at $percent %, log in $run/openroad.log" >&2

    # one thread: -threads 1 here, set_thread_count 1 in the script
    PLATFORM_DIR=$platform PROBE_CELL=$cell PROBE_CELL_LEF=$cell_lef PROBE_RUN=$run \
      PROBE_UTILISATION=0.$percent PROBE_END_ITERATION=$end_iteration PROBE_SEED=42 \
      PROBE_CLK_TCK=$(getconf CLK_TCK) OMP_NUM_THREADS=1 \
      timeout "$time_limit" openroad -threads 1 -no_init -no_splash -exit \
      -log "$run/openroad.log" "$here/probe.tcl" >"$run/openroad.out" 2>&1
    status=$?
    [ $status -ne 124 ] || fail "$cell at $percent %: OpenROAD ran longer than $time_limit s"
    [ $status -eq 0 ] || fail "$cell at $percent %: OpenROAD exited with $status, see $run/openroad.log:
$(grep -m 5 'ERROR\|^Error' "$run/openroad.out")"

    result=$run/result.txt
    [ -f "$result" ] || fail "$cell at $percent %: OpenROAD wrote no $result"
    value=()
    while read -r key rest; do
      value[$key]=$rest
    done <"$result"
    check done '^yes$'
    check missing "$whole"
    check missing_pins '.'
    check violations "$whole"
    check violation_kinds '.'
    check iterations '^[1-9][0-9]*$'
    for step in pin_access detailed_route; do
      check ${step}_wall "$seconds"
      check ${step}_cpu "$seconds"
    done

    if [ "${value[missing]}" -eq 0 ]; then
      outcome="every pin has an access point"
    else
      outcome="routed without the pins that have no access point"
    fi
    echo "RESULT $cell $percent % no_access=${value[missing]} (${value[missing_pins]})" \
      "violations=${value[violations]} iterations=${value[iterations]}" \
      "pa_wall=${value[pin_access_wall]}s pa_cpu=${value[pin_access_cpu]}s" \
      "drt_wall=${value[detailed_route_wall]}s drt_cpu=${value[detailed_route_cpu]}s: $outcome"
    echo "  violations by kind and pin: ${value[violation_kinds]}"
    grep '^access ' "$result" | sed 's/^access /  access points of /'
    pins=$(sed 's/\([^ ][^ ]*\) \([0-9][0-9]*\)/\1=\2/g; s/ /,/g' <<<"${value[missing_pins]}")
    table+=$'\n'$(printf "$format" "$cell" "$percent %" "${value[missing]}" "$pins" \
      "${value[violations]}" "${value[iterations]}" \
      "${value[pin_access_wall]}/${value[pin_access_cpu]}" \
      "${value[detailed_route_wall]}/${value[detailed_route_cpu]}")
  done
done

echo
echo "$table"
