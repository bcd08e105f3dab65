#!/bin/sh
# Usage: crossings/run.sh OUT "CORNERS" "BENCHES" ["CORNERS" "BENCHES" ...], or
# crossings/run.sh one OUT BENCH CORNER
set -u
config=crossings/si_dsm.toml

# ONE RUN
if [ "$1" = one ]; then
	out=$2
	bench=$3
	corner=$4
	run=$out/runs/$bench.$corner
	/usr/bin/time -o $run.time -f "%U %S" \
		signoff sim $config $bench --corner $corner -j 1 --out $run > $run.txt 2>&1
	echo $? > $run.status
	exit 0
fi

out=$1
shift
rm -rf $out
mkdir -p $out/runs

# RUNS, TWO AT A TIME
# Each pair of arguments runs its benches at its corners.
while [ $# -ge 2 ]; do
	for corner in $1; do
		for bench in $2; do
			echo "$out $bench $corner"
		done
	done
	shift 2
done > $out/jobs
xargs -P 2 -L 1 sh $0 one < $out/jobs

# RESULTS
# signoff sim exits 1 on a missed row as well, so a run counts as failed only where it
# exits otherwise, prints a row that was not measured, or prints no row at all.
failed=0
{
	echo "# Written by make crossings (crossings/run.sh)"
	while read -r _ bench corner; do
		run=$out/runs/$bench.$corner
		status=$(cat $run.status)
		# time writes a line of text before the figures when the command exits non-zero.
		cpu=$(awk 'NF == 2 && $1 + 0 == $1 { printf "%.0f", $1 + $2 }' $run.time 2>/dev/null)
		echo "== $bench at $corner, exit $status, ${cpu:-?} CPU seconds"
		cat $run.txt
		if [ "$status" -gt 1 ] || grep -q '^row .*, not measured' $run.txt || \
			! grep -q '^row ' $run.txt; then
			echo "== $bench at $corner FAILED TO RUN"
			failed=1
		fi
	done < $out/jobs

	echo "== ROWS"
	while read -r _ bench corner; do
		sed -n -e "s/^row \([^,]*\), \([a-z ]*\) on the [a-z ]*: \(.*\) at .*/$corner $bench \1 \2: \3/p" \
			-e "s/^row \([^,]*\), not measured.*/$corner $bench \1 not measured/p" \
			$out/runs/$bench.$corner.txt
	done < $out/jobs
} > $out/results.txt

cat $out/results.txt
exit $failed
