* nodeset: preset-state operating point of the whole receiver, for bench/receiver_nodeset.inc
.include receiver_rig.inc

.param flo=433.92e6
.save all

* stimulus off
venv_a env_a 0 0
venv_1 env_1 0 0
venv_b env_b 0 0
venv_c env_c 0 0

.control
op
print all > nodes.txt
.endc
