* reference receivers (strike-width decks only), each kind at two loads,
* all behind one ideal unity buffer so that the struck node keeps exactly
* the table's load; their output crossings give the struck edges'
* receiver-equivalent corrections for that kind
ERCV rin 0 out 0 1
