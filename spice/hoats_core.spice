* HOATS core: extractor, offset generator and current feedback
* vogen is brought out for the start-up detector
.subckt hoats_core vdd v vs vo vogen pbias vss
xextractor vdd v vs vo vss hoats_extractor
xoffset vdd v vo vogen vss hoats_offset
xfeedback vdd vogen v pbias vss hoats_feedback
.ends hoats_core
