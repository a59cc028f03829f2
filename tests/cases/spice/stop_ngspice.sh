# ============================================================================
# stop_ngspice.sh      Kill the ngspice that runs this script
# ============================================================================

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
[ "$pid" -gt 1 ] && kill -KILL "$pid"
