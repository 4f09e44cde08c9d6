* test case deck
.end
