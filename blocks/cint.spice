* ============================================================================
* cint.spice  --  floating 50 pF integrating capacitor
* ============================================================================

.subckt cint IP IN VSS

* ---- Integrating capacitors ----
* Two 25 pF halves in antiparallel balance the bottom-plate parasitics.
xca     IP     IN     sky130_fd_pr__cap_mim_m3_1  w=30 l=30 m=14   $ 25 pF
xcb     IN     IP     sky130_fd_pr__cap_mim_m3_1  w=30 l=30 m=14   $ 25 pF

* ---- Common-mode compensation ----
* The floating capacitors load only the differential mode, so these set the
* dominant pole of the common-mode loop.
xcp     IP     VSS    sky130_fd_pr__cap_mim_m3_1  w=30 l=30        $ 1.8 pF
xcn     IN     VSS    sky130_fd_pr__cap_mim_m3_1  w=30 l=30        $ 1.8 pF

.ends cint
