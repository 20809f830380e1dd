bench without a supply parameter
V1 a 0 1.0
.end
