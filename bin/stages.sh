# Stages of tests/run and bin/full. Every stage runs even when an earlier one failed, so
# the tally is complete. With STAGE_TIMES set to a file, each stage appends its wall time
# and the user and system time of its processes to it (stage,status,wall_s,user_s,sys_s).

passed=0
failed=0

# Whether the last line of a whole sign-off run passes its stage. OPEN means every failure
# stands on signoff/pending; PARTIAL means some checks did not run, so it fails here.
signoff_verdict() {
    case "$1" in
        "SIGNOFF PASS "*|"SIGNOFF OPEN "*) return 0 ;;
    esac
    echo "sign-off ended with '$1', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage" >&2
    return 1
}

# Seconds of user and system time of the finished child processes. The builtin runs in
# this shell, because in a command substitution it would time the subshell.
child_seconds() {
    local file
    file=$(mktemp)
    times > "$file"
    awk 'NR == 2 {
        for (field = 1; field <= 2; field++) {
            split($field, part, /[ms]/)
            seconds[field] = part[1] * 60 + part[2]
        }
        printf "%.2f %.2f\n", seconds[1], seconds[2]
    }' "$file"
    rm -f "$file"
}

stage() {
    local name=$1
    shift
    local start status=pass
    start=$(date +%s.%N)
    local file
    file=$(mktemp)
    child_seconds > "$file"
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: pass"
    else
        failed=$((failed + 1))
        status=FAIL
        echo "== $name: FAIL"
    fi
    child_seconds >> "$file"
    if [ -n "${STAGE_TIMES:-}" ]; then
        awk -v name="$name" -v status="$status" -v start="$start" -v end="$(date +%s.%N)" \
            -v before="$(sed -n 1p "$file")" -v after="$(sed -n 2p "$file")" \
            'BEGIN {
                split(before, first, " ")
                split(after, last, " ")
                gsub(/"/, "\"\"", name)
                printf "\"%s\",%s,%.1f,%.1f,%.1f\n", name, status, end - start, last[1] - first[1], last[2] - first[2]
            }' >> "$STAGE_TIMES"
    fi
    rm -f "$file"
}

verdict() {
    local config=$1
    shift
    signoff run "$config" "$@" | tee build/signoff-$(basename "$config" .toml).out
    signoff_verdict "$(tail -n 1 build/signoff-$(basename "$config" .toml).out)"
}

# The drift run is a measurement: its verdict is not the project's, but it must have run.
measurement() {
    local config=$1
    shift
    signoff run "$config" "$@" | tee build/signoff-$(basename "$config" .toml).out
    local last
    last=$(tail -n 1 build/signoff-$(basename "$config" .toml).out)
    case "$last" in
        "SIGNOFF ERROR"*) return 1 ;;
        "SIGNOFF "*) [ -s build/signoff/$(basename "$config" .toml)/report.json ] ;;
        *) return 1 ;;
    esac
}
