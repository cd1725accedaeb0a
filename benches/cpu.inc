* ------------------------------------------------------------------------------------------------
* cpu.inc                      CPU seconds of this ngspice run, as cpu_s
* ------------------------------------------------------------------------------------------------
* Included inside .control, just before .endc. No row judges cpu_s. signoff writes the project
* root for $ROOT, and benches/on_schematic.py sets ROOT as an ngspice variable for its own runs.

echo
shell sh $ROOT/benches/cpu_seconds.sh
