# Netlist probe: which chain a bench that names chain and chain_stage simulates

include = "signoff/vetrel.toml"

[[bench]]
name = "chain_probe"
command = "python3 -m tests.cases.netlist_probe.chain_probe"
cell = ["chain_stage", "chain"]
