# ==============================================================================================
# figure.sh  reads a printed figure back from a log
# ==============================================================================================
# Sourced by the bench scripts, each of which defines its own fail().

# figure NAME FILE: the number printed last as "NAME = number" in FILE, or a failure
figure() {
    local value
    value=$(sed -n -E "s/^[[:space:]]*$1[[:space:]]*=[[:space:]]*([-+0-9.eE]+)[[:space:]]*$/\1/p" \
        "$2" 2> /dev/null | tail -n 1)
    [ -n "$value" ] || fail "no figure $1 in $2"
    echo "$value"
}
