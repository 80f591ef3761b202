# Whether the last line of a whole sign-off run passes its stage. OPEN means every failure
# stands on signoff/pending; PARTIAL means some checks did not run, so it fails here.
signoff_verdict() {
    case "$1" in
        "SIGNOFF PASS "*|"SIGNOFF OPEN "*) return 0 ;;
    esac
    echo "sign-off ended with '$1', and only SIGNOFF PASS or SIGNOFF OPEN passes the stage" >&2
    return 1
}
