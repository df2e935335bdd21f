#!/usr/bin/env bash
# Unit tests of the project: Python unittest files and tcltest suites.
set -uo pipefail
cd "$(dirname "$0")/.."
: "${PYTHON_EXE:=/opt/eda/bin/python3}"
passed=0
failed=0
log=$(mktemp)

# Python checks (KLayout module)
for file in tests/*_test.py; do
  [ -e "$file" ] || continue
  "$PYTHON_EXE" -m unittest "$file" >"$log" 2>&1
  status=$?
  cat "$log"
  ran=$(sed -n 's/^Ran \([0-9]*\) tests\?.*/\1/p' "$log")
  bad=$(sed -n 's/^FAILED (\(.*\))/\1/p' "$log" | grep -o '[0-9]\+' | awk '{ sum += $1 } END { print sum + 0 }')
  if [ -z "$ran" ]; then
    echo "run: $file printed no test count" >&2
    failed=$((failed + 1))
    continue
  fi
  bad=${bad:-0}
  [ "$status" -ne 0 ] && [ "$bad" -eq 0 ] && bad=1
  passed=$((passed + ran - bad))
  failed=$((failed + bad))
done

# tcltest suites
for file in tests/*.test; do
  [ -e "$file" ] || continue
  tclsh "$file" >"$log" 2>&1
  status=$?
  cat "$log"
  line=$(grep -E '^[^ ]+:[[:space:]]+Total' "$log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "run: $file printed no tcltest totals" >&2
    failed=$((failed + 1))
    continue
  fi
  p=$(sed -n 's/.*Passed[[:space:]]*\([0-9]*\).*/\1/p' <<<"$line")
  f=$(sed -n 's/.*Failed[[:space:]]*\([0-9]*\).*/\1/p' <<<"$line")
  [ "$status" -ne 0 ] && [ "$f" -eq 0 ] && f=1
  passed=$((passed + p))
  failed=$((failed + f))
done

rm -f "$log"
echo "unit: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
