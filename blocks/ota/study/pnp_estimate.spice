* vertical PNP under the input pair's source and the n-well diode of an input well, from the kit's models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85

* The currents are femtoamps, so the deck sets abstol below them, and gmin (1e-12 S across every
* junction by default) far below the junctions' own conductance.
.options abstol=1e-18 gmin=1e-18

* M1 at fs_85, vicm = 0 V: source-well forward bias and tail current from the op of the ibulk deck
.param veb=0.127
.param tail_current=142n

* pair device W = 40, nf = 8: as and ps of the netlist, per device
.param source_area=7.25
.param source_perimeter=52.9

* all NMOS sources at VSS (M7a, M7b, M8a, M8b, M14), as of the netlist
.param npn_emitter_area=16.82

* assumed input well: the device's 10.6 by 5 um of diffusion and gates, 1.3 um of enclosure and n-tap all round
.param well_area=100
.param well_perimeter=42

* kit PNPs at the pair's forward bias, base and collector at 0 V
vsmall esmall 0 {veb}
vsmallbase bsmall 0 0
vsmallcollector csmall 0 0
xsmall csmall bsmall esmall sky130_fd_pr__pnp_05v5_W0p68L0p68

vlarge elarge 0 {veb}
vlargebase blarge 0 0
vlargecollector clarge 0 0
xlarge clarge blarge elarge sky130_fd_pr__pnp_05v5_W3p40L3p40

* the large PNP carrying the whole tail current at the source's emitter density
ifull 0 efull {tail_current * 11.56 / source_area}
xfull 0 0 efull sky130_fd_pr__pnp_05v5_W3p40L3p40

* kit NPN (n+ in p-well) as a diode, carrying the whole tail current at the density of all VSS sources
inpn 0 cnpn {tail_current / npn_emitter_area}
xnpn cnpn cnpn 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

* n-well to p-substrate diode of one input well at vicm = VDD
vwell well 0 0.6
xwell 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}

.control
op

* kit devices
let ic_small = i(vsmallcollector)
let ib_small = i(vsmallbase)
let ic_large = i(vlargecollector)
let ib_large = i(vlargebase)
let beta_small = ic_small / ib_small
let beta_large = ic_large / ib_large
echo "ic_small_a = $&ic_small"
echo "beta_small = $&beta_small"
echo "ic_large_a = $&ic_large"
echo "beta_large = $&beta_large"

* scaled to one pair device
let by_large_area = ic_large * 7.25 / 11.56
let by_small_area = ic_small * 7.25 / 0.4624
let by_small_perimeter = ic_small * 52.9 / 2.72
echo "ic_pair_by_large_area_a = $&by_large_area"
echo "ic_pair_by_small_area_a = $&by_small_area"
echo "ic_pair_by_small_perimeter_a = $&by_small_perimeter"

* area and perimeter parts from the two kit devices (perimeters 2.72 and 13.6 um)
let per_area = (ic_large - 5 * ic_small) / (11.56 - 5 * 0.4624)
let per_perimeter = (ic_small - 0.4624 * per_area) / 2.72
let by_fit = per_area * 7.25 + per_perimeter * 52.9
echo "ic_per_um2_a = $&per_area"
echo "ic_per_um_a = $&per_perimeter"
echo "ic_pair_by_fit_a = $&by_fit"

* junction voltages at the whole tail current
let veb_full = v(efull)
let vbe_full = v(cnpn)
echo "veb_at_tail_current_v = $&veb_full"
echo "vbe_npn_at_tail_current_v = $&vbe_full"

* reverse well current, into the well
let well = -i(vwell)
echo "iwell_reverse_a = $&well"
.endc
.end
