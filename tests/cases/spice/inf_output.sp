* Writes -inf into its output file
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
let y = log(0)
print y > inf.txt
print y >> inf.txt
quit 0
.endc
.end
