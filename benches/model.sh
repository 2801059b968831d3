#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
python="$root/build/venv/bin/python"
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"

# NGSPICE SET-UP
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
osdi $osdi/mosvar.osdi
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
EOF

fail() {
    echo "model.sh: $*" >&2
    exit 1
}

prepare() {
    sed -e "s|\$SIGNOFF_HEADER|$SIGNOFF_HEADER|g" \
        -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|g" \
        -e "s|\$ROOT|$root|g" "$root/benches/model_$1.sp" > "model_$1.sp"
}

simulate() {
    prepare "$1"
    ngspice -b "model_$1.sp" > "model_$1.log" 2>&1 || fail "ngspice failed on model_$1.sp, see model_$1.log"
}

# TRANSISTOR RUN
# The whole macro's 60 ns run is the longest, so it runs beside the block decks.
prepare mix
ngspice -b model_mix.sp > model_mix.log 2>&1 &
mix_pid=$!

# BLOCK PARAMETERS
simulate op
"$python" "$root/benches/model_params.py" op . || fail "operating point not read"
for block in balun law quad dac comparator; do
    simulate "$block"
done

wait "$mix_pid" || fail "ngspice failed on model_mix.sp, see model_mix.log"
"$python" "$root/benches/model_params.py" params . || fail "parameters not derived"

# MODEL RUN
iverilog -g2012 -Wall -DMODEL_PARAMS -I . -s model_tb -o model_tb.vvp \
    "$root/model/spire_mix_rnm.sv" "$root/model/quadrature_lo.sv" "$root/model/model_tb.sv" \
    || fail "model does not compile"
# The model's own gain with the short bench's 2.425 GHz tone, and its gain
# against the transistors' with the conversion bench's 2.405 GHz tone over one
# whole 5 MHz IF cycle, as the transistor run above.
vvp -n model_tb.vvp +vdd="$SIGNOFF_VDD" +record=model.dat > model_tb.log &
short_pid=$!
vvp -n model_tb.vvp +vdd="$SIGNOFF_VDD" +f_rf=2.405e9 +stop=240 +record_from=30 \
    +record=model_conv.dat > model_conv_tb.log || fail "model run at 2.405 GHz failed"
wait "$short_pid" || fail "model run failed"
grep -q '^model_idd_ma = ' model_tb.log || fail "model run did not finish"
grep -q '^model_idd_ma = ' model_conv_tb.log || fail "model run at 2.405 GHz did not finish"

"$python" "$root/benches/model_params.py" report .
sed -n 's/^\(model_[a-z0-9_]*\) = /\1 = /p' model_tb.log
