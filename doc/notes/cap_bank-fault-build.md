# C_S fault built against a stale extracted netlist

The planted C_S fault (24 units in place of 42, in the schematic and the layout script) is meant to
be caught by the 32 dB gain row. Its build line remade the schematic netlist and the GDS of the
bank. Since the areta benches moved to the merged netlists in `build/pex/`, the faulted copy of the
project would still have simulated the 42-unit `build/pex/cap_bank.spice` from the clean build,
which does not even match the patched schematic.

The build line in `signoff/areta.toml` now remakes `build/pex/cap_bank.spice` as well. On a scratch
copy the patch applies with `patch -p1`, the build line gives a 24-unit extracted netlist, and
`signoff extract signoff/areta.toml cap_bank` matches the patched cell. The patched bank (a 7 by 5
array) also passes DRC, LVS and pex in `signoff/preamp_core.toml`. The fault check of
`signoff/areta.toml` itself was not run.

When C_S was turned over (see the capacitor bank layout note), the label lines next to CS in the schematic changed, and the patch no longer applied. It was written again with the same two changes, and on a scratch copy it applies with `git apply`, the patched bank passes DRC and LVS in `signoff/preamp_core.toml`, and the gain bench at tt reads error_32db of -4.70 dB at 0 C and -4.72 dB at 85 C.
