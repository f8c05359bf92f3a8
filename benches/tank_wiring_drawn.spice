* Tank wiring of the drawn blocks, which their extraction already holds
.param tank_wiring = 0
