noise
.end
