* HOATS site: core, start-up and input filter beside a PA or synthesizer, read through the hub's mux
.subckt hoats_site vdd en vo vss
xcore vdd v vs core_vo vogen pbias vss hoats_core
xstartup vdd en v core_vo vogen pbias vss hoats_startup
xfilter core_vo vo vss hoats_filter

* ROUTE TO THE HUB
* 2 mm of metal3 between grounded neighbours, lumped at the site's end of the route
croute vo vss 0.4p
.ends hoats_site
