* TEST PINS HELD LOW THROUGH THE TESTER'S DRIVERS
vtm tm_src 0 0
rtmfb tm_src tm_fb 1k
rtmout tm_src tm_out 1k
rtmload tm_src tm_load 1k
