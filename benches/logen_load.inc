* QUOSIX load of one LO generator output: today's driver, its gate wire and one mixer quad
.include $ROOT/circuits/quosix_mixer.sp

.subckt logen_load vdd vss in
xdriver vdd vss in gate quosix_lodrv
xw gate vss cparasitic c=141f
* the quad's channel nodes held at the switches' common mode
xquad channel channel channel channel gate vss vss quosix_mixer
vchannel channel vss 0.25
.ends logen_load
