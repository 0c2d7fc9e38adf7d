Delay cells, one rising and one falling input edge each
.lib cornerMOSlv.lib ${section}
${includes}
.temp ${temp}
.option itl1=200 itl4=20

${duts}

.control
set num_threads=1
set rndseed=1
run
${measures}
echo study_begin
${prints}
echo study_end
quit
.endc

.tran ${step} ${stop}
.end
