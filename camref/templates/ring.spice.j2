* {{ name }}: a {{ tap }} ring alone, round a box of {{ width }} by {{ length }} um
.subckt {{ name }} {{ ports | join(" ") }}
.ends
