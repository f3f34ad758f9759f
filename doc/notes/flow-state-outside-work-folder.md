# Stock flow writes under HOME and /tmp

A first run of the stock OpenROAD flow on the March C- controller left
folders outside its work folder: KLayout created `~/.klayout` while merging
the GDS, Yosys created `~/.local/state/yosys`, and the image writer of the
final report fell back to `/tmp/runtime-root` because `XDG_RUNTIME_DIR` was
not set.

The flow script now runs the flow and its timing sessions with `HOME` and
`XDG_RUNTIME_DIR` set to folders inside its work folder (`home` and
`runtime`, the latter with mode 0700).
