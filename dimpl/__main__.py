from dimpl.cli import main

raise SystemExit(main())
