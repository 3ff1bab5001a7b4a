# CPU seconds of the ngspice that runs this from its shell command
BEGIN {
    pid = "self"
    for (level = 0; level < 4; level++) {
        path = "/proc/" pid "/stat"
        if ((getline line < path) <= 0) break
        close(path)
        split(line, field, " ")
        if (field[2] == "(ngspice)") {
            printf "cpu_s = %.2f\n", (field[14] + field[15]) / 100
            exit
        }
        pid = field[4]
    }
    print "cpu_s = unknown"
    exit 1
}
