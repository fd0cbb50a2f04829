#!/usr/bin/env bash
# Tests of tools/logic_bench.sh: reading the summary lines, and failing when a check can't run
set -u -o pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.." || exit 1
source tools/logic_bench.sh

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

expect() {
    local condition=$1 name=$2
    if [[ $condition == yes ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL: $name"
    fi
}

reads() {
    local expected=$1 name=$2 log=$3 value
    value=$(summary_value "$name" "$log" 2> /dev/null)
    [[ $? -eq 0 && $value == "$expected" ]] && echo yes || echo no
}

refuses() {
    local name=$1 log=$2
    summary_value "$name" "$log" > /dev/null 2>&1 && echo no || echo yes
}

# summary lines
printf 'FAIL at 735.38 ns: expected code 0\nchecks = 790\nfailures = 3\n' > "$scratch/three.log"
expect "$(reads 3 failures "$scratch/three.log")" "reads failures = 3 among other lines"
expect "$(reads 790 checks "$scratch/three.log")" "reads checks = 790"

printf 'unknown_outputs = 0\n' > "$scratch/zero.log"
expect "$(reads 0 unknown_outputs "$scratch/zero.log")" "reads a count of 0"

printf 'checks = 790\n' > "$scratch/cut.log"
expect "$(refuses failures "$scratch/cut.log")" "a missing summary line fails"

printf 'failures = 0\nfailures = 2\n' > "$scratch/twice.log"
expect "$(refuses failures "$scratch/twice.log")" "a repeated summary line fails"

for bad in 'failures = 1.5' 'failures = -1' 'failures = nan' 'failures = ' 'failures = 2 of 9'; do
    printf '%s\n' "$bad" > "$scratch/bad.log"
    expect "$(refuses failures "$scratch/bad.log")" "the unreadable line '$bad' fails"
done

printf 'no_failures = 0\nfailures_rtl = 0\n' > "$scratch/other.log"
expect "$(refuses failures "$scratch/other.log")" "lines of other names are not read as failures"

expect "$(refuses failures "$scratch/none.log")" "a missing log fails"

# a minimal model with the ports of the real one
model_ports='module semper_gain_model (input logic pd, input logic [4:0] code, output real vctrl_v,
    output real bias_fraction, output real gain_db, output real gain_code0_db, output real idd_ma);'
printf 'gain_code31_db 16.3\n' > "$scratch/params.txt"
printf '`timescale 1ns / 1ps\n%s\n  initial $fatal(1, "no parameters");\nendmodule\n' "$model_ports" > "$scratch/fatal_model.sv"
printf '`timescale 1ns / 1ps\n%s\n  assign vctrl_v = ;\nendmodule\n' "$model_ports" > "$scratch/broken_model.sv"

runs_and_fails() {
    local message=$1 output status arguments=()
    shift
    if [[ ${1:-} == --netlist ]]; then
        arguments=("$1" "$2")
        shift 2
    fi
    output=$(env "$@" SIGNOFF_DIR="$scratch/run" bash tools/logic_bench.sh "${arguments[@]}" 2>&1)
    status=$?
    [[ $status -ne 0 && $output == *"$message"* && $output != *"failures = "* ]] && echo yes || echo no
}

expect "$(runs_and_fails 'missing nokit/model_params_tt.txt' \
    MODEL_SOURCES="$scratch/fatal_model.sv" MODEL_PARAMS=nokit/model_params_tt.txt)" \
    "a missing parameter file fails"
expect "$(runs_and_fails 'missing nokit/semper_gain_model.sv' \
    MODEL_SOURCES=nokit/semper_gain_model.sv MODEL_PARAMS="$scratch/params.txt")" \
    "a missing model fails"
expect "$(runs_and_fails 'logic_tb did not compile' \
    MODEL_SOURCES="$scratch/broken_model.sv" MODEL_PARAMS="$scratch/params.txt")" \
    "a compile error fails"
expect "$(runs_and_fails 'stopped with an error' \
    MODEL_SOURCES="$scratch/fatal_model.sv" MODEL_PARAMS="$scratch/params.txt")" \
    "a model that stops the simulation fails"
expect "$(runs_and_fails 'PDK_ROOT is not set' \
    -u PDK_ROOT MODEL_SOURCES="$scratch/fatal_model.sv" MODEL_PARAMS="$scratch/params.txt")" \
    "a missing PDK fails"

# a given gate netlist
printf 'module lna_sequencer (input clk);\n  wire x = ;\nendmodule\n' > "$scratch/broken_netlist.v"
expect "$(runs_and_fails 'missing' --netlist nokit/6_final.v)" "a missing final netlist fails"
expect "$(runs_and_fails 'logic_tb did not compile' --netlist "$scratch/broken_netlist.v")" \
    "a final netlist that does not compile fails"
output=$(bash tools/logic_bench.sh --final 2>&1)
[[ $? -ne 0 && $output == *"unknown argument --final"* ]] && result=yes || result=no
expect "$result" "an unknown argument fails"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
