startup
.end
