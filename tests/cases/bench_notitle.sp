* no title line: the first line is a comment
.param vdd = 1.8
.end
