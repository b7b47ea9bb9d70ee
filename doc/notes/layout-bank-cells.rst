.. ============================================================================
.. layout-bank-cells.rst  LVS failed after the banks became unit cells
.. ============================================================================

Layout LVS failed on the MIM areas
==================================

**Failure.** After the banks were rebuilt from one MIM unit cell,
``signoff run signoff/resonator.toml --only drc,lvs`` (22 December 2026)
failed LVS on every bank capacitor, for example XC1PA/XCF1 with an area of
3710.1 um2 in the schematic and 3917.9 um2 in the layout, and XC1PA/XC0_1
with 185.5 um2 against 173.98 um2. DRC still passed.

**Cause.** The layout script still drew one plate a part (44.26, 26.53,
18.72 and 13.19 um sides) and the 0.35 um resistor unit. LVS compares the
size of every MIM, while it does not compare resistor bodies, so only the
capacitors were reported.

**Fix.** The script draws every bank part as 13.62 um cells in two rows,
with the cell counts (10 fixed, 1, 2 and 4 switched) in one constant, and
the resistor strips at w = 0.69 um and l = 199.5 um. LVS then matched, and
``signoff extract`` lists 170 cap_mim_m3_1 of 13.62 x 13.62 um, 208
res_high_po_0p69 of 199.5 um (four of them dummies), and the R2 and R3
pieces of 78.565 um and 150 um.
