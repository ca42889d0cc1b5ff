# Pin sides of ctrl

# put the MCU's inputs on the west edge and the level shifters' lines on the east edge
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
