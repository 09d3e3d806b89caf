#!/usr/bin/env bash
# Timed step of make test
set -u
usage="usage: TIMES=FILE scripts/timed.sh [--report REPORT] STEP COMMAND..."
report=""
if [ "${1:-}" = "--report" ]; then
    report=${2:-}
    shift 2 || { echo "timed: $usage" >&2; exit 2; }
fi
if [ $# -lt 2 ] || [ -z "${TIMES:-}" ]; then
    echo "timed: $usage" >&2
    exit 2
fi
step=$1
shift
mkdir -p "$(dirname "$TIMES")"

# Processor seconds of the children that this shell has waited for, from bash's times. times runs
# in this shell, since a subshell has no children of its own to count.
usage_file=$(mktemp)
trap 'rm -f "$usage_file"' EXIT
processor() {
    awk 'NR == 2 { s = 0
        for (i = 1; i <= 2; i++) { split($i, p, "m"); s += p[1] * 60 + p[2] }
        printf "%.1f", s }' "$usage_file"
}

times > "$usage_file"
before=$(processor)
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
times > "$usage_file"
after=$(processor)

# a sign-off's checks, each with its own time, as part lines before the step's
if [ -n "$report" ]; then
    python3 "$(dirname "$0")/time_table.py" checks "$report" >> "$TIMES" || status=1
fi
line=$(awk -v step="$step" -v start="$start" -v end="$end" -v status="$status" -v cpu="$after" -v cpu0="$before" \
    'BEGIN { printf "%s\t%.1f\t%d\t%.1f", step, end - start, status, cpu - cpu0 }')
printf '1\t%s\n' "$line" >> "$TIMES"
echo "$line" | awk -F'\t' '{ printf "time %s: %s s, %s s of processor, exit %s\n", $1, $2, $4, $3 }'
exit $status
