# Characterisation

The characteriser is compared with the kit below.

<!-- method -->

## Second simulation

<!-- kit comparison -->
