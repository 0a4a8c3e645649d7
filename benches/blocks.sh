# cuasdac block runs for the command benches
# Sourced by benches/model.sh and benches/agreement.sh, which set run, root and corner.

# Run one deck after the corner's header and netlist
# The corner's header and netlist replace the deck's own supply and leaf cells, and its
# other includes are taken from the project's root.
block() {
    name=$1
    deck=$2
    shift 2
    {
        echo "cuasdac block run $name at $corner"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for line in "$@"; do echo "$line"; done
        sed -e '1d' -e '/^\.param vdd=/d' \
            -e '/^\.include \.\.\/cells\/cuasdac_\(clkbuf\|clkdiv\|delay\|tap\|core\|comp\)\.spice/d' \
            -e "s|^\.include \.\./|.include $root/|" "$deck"
    } > "$run/$name.sp"
    echo "running $name"
    if ! (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        tail -20 "$run/$name.log" >&2
        echo "error: block run $name failed" >&2
        exit 1
    fi
    if grep -q -i '^error\|measurement.*failed\|no such vector\|failed to converge' "$run/$name.log"; then
        grep -i '^error\|measurement.*failed\|no such vector\|failed to converge' "$run/$name.log" >&2
        echo "error: block run $name reported a failure" >&2
        exit 1
    fi
    sed -n 's/^Total analysis time.*= *\([0-9.]*\).*/  analysis time \1 s/p' "$run/$name.log"
}
