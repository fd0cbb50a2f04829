#!/usr/bin/env bash
# Logic bench and reset test in Icarus, on the sequencer's RTL and on its Yosys netlist, or with
# --netlist FILE on a gate netlist of the flow's (its final netlist) alone
set -u -o pipefail

# MODEL_SOURCES and MODEL_PARAMS can name another model and parameter file
model_sources=${MODEL_SOURCES:-model/semper_gain_model.sv}
model_params=${MODEL_PARAMS:-model/semper_gain_model_tt.txt}
sequencer=rtl/lna_sequencer.sv

fail() {
    echo "logic: $*" >&2
    exit 1
}

# The count on the one line "NAME = N" of a log. A missing, repeated or
# unreadable line fails, so a bench that stops early is never read as clean.
summary_value() {
    local name=$1 log=$2 lines count
    if [[ ! -f $log ]]; then
        echo "logic: no log $log" >&2
        return 1
    fi
    lines=$(grep -E "^$name =" "$log")
    count=$(grep -cE "^$name =" "$log")
    if [[ $count -ne 1 ]]; then
        echo "logic: $log has $count lines of $name, not one" >&2
        return 1
    fi
    if [[ ! $lines =~ ^$name\ =\ ([0-9]+)$ ]]; then
        echo "logic: unreadable line in $log: $lines" >&2
        return 1
    fi
    echo "${BASH_REMATCH[1]}"
}

compile() {
    local top=$1 image=$2
    shift 2
    iverilog -g2012 -s "$top" -o "$image" "$@" > "$image.log" 2>&1 \
        || { cat "$image.log" >&2; fail "$top did not compile"; }
}

simulate() {
    local image=$1 log=$2 label=$3
    vvp -n "$image" "+model_params=$model_params" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "$image stopped with an error (log in $log)"; }
    sed -n "s/^FAIL/FAIL on the $label/p" "$log"
}

main() {
    local netlist=""
    if [[ ${1:-} == --netlist ]]; then
        [[ -n ${2:-} ]] || fail "--netlist needs a file"
        netlist=$(realpath -m "$2")
        [[ -f $netlist ]] || fail "missing $netlist"
    elif [[ $# -gt 0 ]]; then
        fail "unknown argument $1"
    fi
    cd "$(dirname "${BASH_SOURCE[0]}")/.." || fail "no project root"

    # inputs
    for tool in iverilog vvp yosys; do
        command -v "$tool" > /dev/null || fail "$tool not found"
    done
    [[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
    local cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
    local liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    local file
    for file in bench/logic_tb.sv bench/logic_reset_tb.sv $sequencer $model_sources $model_params \
                "$liberty" "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"; do
        [[ -f $file ]] || fail "missing $file"
    done

    local out=${SIGNOFF_DIR:-build/logic}
    mkdir -p "$out" || fail "cannot make $out"

    # gate netlist, synthesised here unless one is given
    local cell_models=("$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v")
    local levels=(rtl gates)
    if [[ -n $netlist ]]; then
        levels=(final)
    else
        yosys -q -l "$out/synth.log" -p "read_slang $sequencer --top lna_sequencer;
            synth -top lna_sequencer -flatten;
            dfflibmap -liberty $liberty;
            abc -liberty $liberty;
            opt_clean;
            hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
            write_verilog -noattr -noexpr $out/lna_sequencer_gates.v" > /dev/null 2>&1 \
            || { tail -n 20 "$out/synth.log" >&2; fail "synthesis of $sequencer failed"; }
    fi

    # compile and run
    local level label checks=0 failures=0 unknown=0 value sources
    for level in "${levels[@]}"; do
        case $level in
            rtl) label=RTL; sources=("$sequencer") ;;
            gates) label="gate netlist"; sources=("$out/lna_sequencer_gates.v" "${cell_models[@]}") ;;
            final) label="final netlist"; sources=("$netlist" "${cell_models[@]}") ;;
        esac

        compile logic_tb "$out/logic_tb_$level.vvp" bench/logic_tb.sv "${sources[@]}" $model_sources
        simulate "$out/logic_tb_$level.vvp" "$out/logic_tb_$level.log" "$label"
        value=$(summary_value checks "$out/logic_tb_$level.log") || exit 1
        (( value > 0 )) || fail "the logic bench made no check on the $label"
        checks=$((checks + value))
        value=$(summary_value failures "$out/logic_tb_$level.log") || exit 1
        failures=$((failures + value))
        echo "logic bench on the $label: $value failed checks"

        compile logic_reset_tb "$out/logic_reset_tb_$level.vvp" bench/logic_reset_tb.sv "${sources[@]}" $model_sources
        simulate "$out/logic_reset_tb_$level.vvp" "$out/logic_reset_tb_$level.log" "$label"
        value=$(summary_value unknown_outputs "$out/logic_reset_tb_$level.log") || exit 1
        unknown=$((unknown + value))
        echo "reset test on the $label: $value unknown outputs"
    done

    echo "checks = $checks"
    echo "failures = $failures"
    echo "unknown_outputs = $unknown"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
