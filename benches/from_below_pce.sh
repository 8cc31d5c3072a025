#!/bin/sh
# the settling window is the time constant of the count that the run ends at
count=$(sed -n 's/^final_count = //p' "$SIGNOFF_DIR/run.log")
case $count in
  1) tau=1e-5 ;;
  2) tau=2.6e-6 ;;
  3) tau=1.5e-6 ;;
  *) echo "from_below: no final count in $SIGNOFF_DIR/run.log" >&2; exit 1 ;;
esac
exec python3 measure/pce.py output.txt --pin-dbm "$SIGNOFF_PIN_DBM" --periods 915 --settle-tau "$tau"
