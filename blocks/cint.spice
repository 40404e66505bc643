* ============================================================================
* cint.spice  --  floating 50 pF integrating capacitor
* ============================================================================

.subckt cint IP IN VSS

* ---- Integrating capacitors ------------------------------------------------
* Two 25 pF halves in antiparallel balance the bottom-plate parasitics.
xca     IP     IN     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
* 25 pF
xcb     IN     IP     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14

* ---- Common-mode compensation ----------------------------------------------
xcp     IP     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* sets the dominant pole of the CM loop
xcn     IN     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cint
