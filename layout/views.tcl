# MACRO VIEWS
load hoats
gds write hoats
lef write hoats -hide
quit -noprompt
