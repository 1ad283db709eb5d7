* DLL supply network

.subckt dll_supply src_vdd src_vss vdd vss

* Package, one dedicated bump pair of the analog supply
* The package lies off the die, so its parts do not follow the corner's passives.
lpkg_vdd src_vdd pkg_vdd 0.2n $ bump, package plane and ball of one flip-chip supply pin
rpkg_vdd pkg_vdd grid_vdd 0.05 $ series resistance of the same path
lpkg_vss src_vss pkg_vss 0.2n $ the return pin, laid out as the supply pin
rpkg_vss pkg_vss grid_vss 0.05 $ as the supply pin

* On-die grid from the bumps to the block
rgrid_vdd grid_vdd vdd {0.2*res_scale} $ under 1 mV of IR drop at the DLL's 3.5 mA mean current with the wide line cells
rgrid_vss grid_vss vss {0.2*res_scale} $ ground grid drawn as the supply grid

* On-die decoupling across the block's rails
cdecap vdd decap {50e-12*cap_scale} $ about 40 times the 1.2 pF that the DLL switches in a 4.0 GHz cycle
rdecap decap vss {0.4*res_scale} $ channel resistance of the decap fingers, which damps the package resonance

.ends dll_supply
