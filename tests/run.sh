#!/usr/bin/env bash
#=============================================================================
# run.sh   run the project's own tests
#=============================================================================

set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
for test in tests/*.test; do
    log=$(tclsh "$test" 2>&1)
    status=$?
    echo "$log" | grep -E '^(====|----|Test file error)' | head -40
    line=$(echo "$log" | grep -E 'Total[[:space:]]+[0-9]+' | tail -1)
    if [ -z "$line" ]; then
        echo "$test: no tcltest summary (exit $status)"
        failed=$((failed + 1))
        continue
    fi
    echo "$line"
    p=$(echo "$line" | awk '{for (i = 1; i < NF; i++) if ($i == "Passed") print $(i + 1)}')
    f=$(echo "$line" | awk '{for (i = 1; i < NF; i++) if ($i == "Failed") print $(i + 1)}')
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "$test: exit $status with no failed test"
        failed=$((failed + 1))
    fi
done

echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
